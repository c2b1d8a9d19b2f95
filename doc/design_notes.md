# Design notes

Each entry is a design failure met while building the first cut, with its cause
and the fix. The figures in each entry come from development runs of the
schematic (`signoff sim` of the project's bench at the corner named, on the
design as it was before the fix). Figures after a fix are from the whole
`make test` run of 2026-12-25 unless another run is named.

## Bias and amplifier

**gsup read 12.7 to 20.8 uA/V.** The NMOS copy that feeds the PMOS diode had its
bottom device in triode (VDS 0.11 V, below its saturation voltage), and the PMOS
mirror multiplies that copy's output conductance by 10. The bottom devices are
now W=16 L=4 and saturate at 0.18 V, with L=1 LVT cascodes above them.

**A self-cascoded IREF reference could not saturate its bottom device.** The
margin is only the LVT threshold difference less body effect, about 50 mV. The
reference is a plain diode (W=16 L=4), and its L=4 copies run at a VDS of about
0.18 V, so they carry about 3% less than IREF. The load runs near 245 uA.

**M3 at L=0.35 had an intrinsic gain near 15.** M2's drain followed VDD by only
94%, so ripple moved the load current through M2's output conductance. M3 is now
W=100 L=1. On the way there M2 sat in triode (VSD 0.07 V) until the VBPC diode
went to L=2.

**The VBPC sink's cascode coupled VDD into VBN.** Its drain follows VDD and its
overlap capacitance reached the filtered VBN node. It is now W=4 L=0.5.

**startup first took 61 us with a slow drift.** At release, the mirror gates on
VBN leave triode and dump charge into the 20 pF filter, a 6 mV step that decays
with the filter's 160 us time constant. A switch now shorts the filter while
PD_A is high and for about 10 us after it falls (a 66 nA sink discharging
0.8 pF, then two inverters). startup now settles in 12.8 to 19.1 us over the
four corners.

## Slicer

**Starved inverters in pfet_01v8 left the rail at 1.76 V.** With a threshold
near 1 V the slicer drew only 6 uA. The inverters now use pfet_01v8_lvt units
of W=32 L=0.5, and the rail sits at 0.85 V at tt, 1.14 V at ss_cold and 0.59 V
at ff_hot (slicer bench, development run).

**A trip offset made by a width ratio followed n UT and the rail.** It gave
27 mV at ss_cold and 48 mV at ff_hot. The offset inverter is now matched to the
main one, on its own 3 pF coupling capacitor, and biased about 20 mV above the
replica's trip by a VBP-mirrored 0.5 uA through 38 kohm of res_high_po. An equal
NMOS sink takes that current back out of the reference node.

**A skewed second inverter gave 46% duty at 50 mV.** Its trip was not at the
first stage's output midpoint. The second stage is now a unit-ratio copy at
L=0.5 that matches the replica.

**QUAL rose falsely for about 1.5 us after power-down release.** The qualifier's
input lagged its bias while the rail charged. A blanking delay holds the
detector's charge node high for about 2 us. At ss_cold the pull-up had to be
made stronger than the discharge device (pull-up W=1, discharge L=1).

**The QUAL threshold had a mismatch sigma of 3.5 mV.** The W=2 L=0.5 offset
current source dominated it. That source is now W=8 L=2, and the inverter units
are larger.

**The QUAL threshold reached 41.6 mV at ff_hot.** The detector's second node is
slow at a 0.59 V rail and had to swing to mid-rail. A second stage with a weak
PMOS and a strong LVT NMOS puts that stage's trip low, and the excess above the
static offset fell to about 6 mV (slicer bench, development run).

**The slicer bench drifted in duty from cycle to cycle.** The input was still
settling from a 0.5 V step. Rb is now 50 kohm and the duty is read after 3 us.

## Qualifier logic

**The gate-level counter miscounted in ngspice.** With 20 ns steps at tt,
BOOST fell after 1013 edges, and with 2 ns steps and the default trtol of 7 at
ff_hot the count jumped backwards (15 to 4, 23 to 20). The ff Liberty hold time
is about 0.02 ns, well below clock-to-Q, so this is the time-step control
letting the flops lose state, not a hold fault in the netlist. Any deck that
clocks the gate-level qualifier sets `.option trtol=1` and steps of at most
2 ns. With that, qual_tran counts exactly 1024 and 1056 edges at tt and ff_hot.
An early whole-macro run with the default settings released CLK_OUT 10.5 us
after power-down release, for the same reason.

**Icarus 13 read time literals in a parameter port list as zero.** The
stimulus module's delays became 0. Its parameters are now plain nanoseconds.

**dfflibmap put one reset inverter on each flop.** Running `dfflegalize` to
active-low resets before mapping took the design from 66 to 63 cells.

**ABC picked lpflow_isobufsrc cells, which need their own supplies.** Synthesis
now passes `-dont_use *lpflow*`.

**signoff does not supply the kit cells inside a `netlist` cell.** The
qualifier's transistor netlist is given to signoff under the `schematic` key,
which resolves the kit cells it instances.

## Simulation time

The plan allows the osc bench 30 CPU minutes a corner. The first whole-macro
run, with the qualifier as 735 transistors, took 47 min 26 s of CPU for 100 us
at tt (`signoff sim`, one thread). The osc bench therefore runs the qualifier's
registers in Icarus through ngspice's d_cosim, and keeps the clock gate and the
drivers of BOOST, PD_A and READY as kit cells. ipd still runs the logic as
transistors.

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| osc, registers in d_cosim (`signoff sim`, user time) | 8 min 58 s | 9 min 21 s | 9 min 21 s |
| osc, qualifier as transistors (`signoff sim`, user time) | 47 min 26 s | not run | not run |
| qual_tran, qualifier alone as transistors, 68 us | 21 min 1 s | 12 min 36 s | 22 min 9 s |

The qual_tran ss_cold time is from a run before `trtol=1`, whose counts were
already exact. qual_tran is too long for CI and runs by hand with
`make qual-tran CORNER=... TEMP=...`. A whole `make test` took 12 min 45 s of
wall time and 57 min of CPU on 8 cores.
