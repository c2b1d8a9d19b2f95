# Design notes

Each entry is a design failure met while building the macro, with its cause and
the fix. The figures in each entry come from development runs (`signoff sim` of
the project's bench at the corner named, on the design as it was before the
fix). Unless an entry or its section says extracted core, the core was a
schematic in that run. Before the section on the drawn macro, the slicer, the
load capacitors and the timer were schematics. Figures after a fix are from the
run each entry names.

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

## Slicer, second cut

Figures in this section come from `signoff sim` of the slicer and slicer_match
benches on the schematic, at the corner named. Mismatch figures are 20 samples.

**The level shift lost an edge at fs_hot.** In this kit's fs models the NMOS is
the slow side at low gate drive. Short LVT NMOS (W = 1 to 4, L = 0.15) passed only
0.5 to 2.4 uA at a 0.55 to 0.65 V gate, so the latch's NMOS could not pull its
node down against the PMOS, and one edge came about 14 ns late (28% duty at a
0.5 V swing, SCLK stuck high at 50 mV). The latch is now a mirror level shift whose
LVT switches (W = 8, L = 0.5) steer matched 10 uA tails, so both edges are set by
equal currents. A fourth rail-domain stage opens the mirror side before the output
is freed. At fs_hot the duty is now 48.4 to 48.7% at 0.5 V and 47.9 to 48.3% at
50 mV, and the ripple bench reads 0.474 ns.

**The mirror level shift first skewed the edges by 0.7 to 1.0 ns.** The nor2's low
trip point and the slow edges of its input caused it. An inv_1 now drives the nor2,
and the mirror's output device is 1.5 times its diode, which leaves 0.0 to 0.4 ns.

**A narrow second stage added 3 to 6 mV of offset.** A W = 2, L = 0.5 stage trips
about 20 to 26 mV above the replica through the narrow-width effect. The second
stages are now one whole W = 8, L = 0.75 finger, the replica's unit, and trip
within 0.1 mV of it.

**The QUAL offset current moved with process skew.** A W = 2, L = 2 source against
the L = 0.5 VBP diode gave offsets of 15.8 to 27.5 mV over the corners. The offset
source is now built from the diode's own unit.

**QUAL was not held at fs_hot.** The detector's discharge device, a standard
NMOS of W = 0.42, L = 1 at a 0.65 V gate, could not discharge its node. It is now an
LVT device of W = 1, L = 0.5.

**The QUAL threshold had a mismatch sigma of 3.4 to 3.6 mV.** A scan of each
device's threshold shift per 5 mV of gate offset (nominal models, fs_hot) showed
that the W = 2, L = 0.5 offset source alone gave 2.1 mV of it. That source is now
four series units of the VBP diode (W = 8, L = 0.5 each) with a longer offset
resistor, and the sigma is 2.0 mV at every corner. The first try at this
(attempt 1) read 27.4 to 40.5 mV at fs_hot, one sample over the limit. The
second gave 20.6 to 38.0 mV over the five corners and ff at 1.98 V, -40 C.

**QUAL rose with no swing at ss_cold.** After power-down release the detector's
input lags its reference, the first stage drives its output to the rail, and the
detector's node fell while the blanking delay still ran, so QUAL was high from
0.67 to about 1.3 us. QUAL is now the AND of the detector and the blanking signal.

**The second-cut slicer lowered rneg at ss_hot from 451 to 405 ohm** (extracted
core, rneg bench, before and after the slicer merge). Its larger input stages
add about 0.46 pF to XIN, judged from the drop in XIN amplitude in the slicer
bench at tt, which accounts for about a quarter of the loss. The rest was not
broken down. The row keeps 35% of margin. In the clean-clone `.ci/run` of
2026-12-25 the 20 mismatch samples at ss_hot read 435.6 to 463.0 ohm, above the
nominal 405.1 ohm, with gm of M1 at 3.19 to 3.32 mS against 3.23 mS nominal. The
cause of that offset between the nominal run and the samples was not found. The
nominal figure is the lower and is judged by the rneg row.

**The slicer bench's QUAL ramp started inside the blanking.** The ramp started at
1 us and 15 mV, while the blanking lasts until 3.45 us nominally and 4.0 us under
mismatch, so a true threshold below about 21.5 mV would have read as the amplitude
at the blanking's end. slicer_match starts its swing at 4.8 us and prints -1 when
the blanking ends later than 4.6 us.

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

## Clock loss

After release the macro watches its own clock and treats a failing crystal as a
clock loss. If the swing drops below the QUAL threshold while SCLK still runs,
the drop is sampled on SCLK's falling edges by the same two flops that sample
PD, so the clock gate's enable clears just after a falling edge and the last
CLK_OUT pulse is whole. If SCLK stops, the missing-edge timer (xo_edge_timer)
raises STOP 0.43 to 0.82 us at the five corners (extracted timer, clean-clone
.ci/run of 2026-12-26 at commit e5df63a), and later on slow silicon at a high
supply, after the last SCLK edge, depending on the corner. STOP forces
CLK_OUT low through an and2b_4 behind the clock gate, so a stuck
high phase is stretched to the time-out and never shortened. Either way the
loss latches: READY falls, PD_A rises and the boost stays off until the next PD
pulse of any length.

| Run (`signoff sim`, 2026-12-25, extracted core, schematic slicer and timer, before the slicer's rail was damped) | Figures |
|---|---|
| edge_timer, last edge to STOP | 0.40 us at ss_cold, 0.54 to 0.56 us at tt, 0.65 us at fs_hot, 0.72 us at ff_hot, 0.77 us at ss_hot |
| edge_timer at the crossings ff, 1.98 V, -40 C and ss, 1.98 V, 85 C | 0.34 and 0.94 us |
| loss at tt, crystal opened in a low SCLK phase | READY low 0.567 us after the opening, CLK_OUT ends low, PD_A 1.8 V, macro current 322.1 to 0.76 uA |
| loss_high at tt, opened in a high phase | SCLK rests high for about 0.4 us and then falls by itself, the last CLK_OUT high phase is 395.8 ns, READY low after 0.959 us |
| ipd at ff_hot | 0.0696 uA |
| ripple at ss_cold, with dlclkp_1 and the and2b_4 | 0.748 ns |
| osc at tt | released, release at 138.0 us, duty 47.84 to 48.16%, 322.3 uA |

In the clean-clone `.ci/run` of 2026-12-25 at commit 97b5927, after the damping,
the timer's time-out read 0.40 to 0.77 us, ipd 0.069 uA, period_mod at ss_cold
0.78 ns, and osc released at every corner (132.1 to 146.3 us) with a duty of
47.36 to 48.96% and 322.3 uA at tt.

With the present slicer SCLK rests low within about 0.4 us of an opening, and a
loss raises PD_A, which cuts the slicer and holds SCLK low, so CLK_OUT would end
low through the clock gate even without STOP. The forcing gate covers a slicer
that rests high longer than the time-out, which the timer bench's
stop_forces_low row shows at every corner. The logic bench can't tell the gate
from its absence, since the stand-in also cuts SCLK with PD_A.

**Yosys found a logic loop.** The first cut cleared the enable from a stop
request that itself used the enable. The request is now PD or not QUAL, and the
enable only gates the loss flop's D input.

**The first timer read running at power-up.** Its timing nodes were preset to
VDD, which left STOP low with PD high and the stop logic undefined. A
discharged node now means stopped, so STOP is high from power-up.

**The timer leaked 53 nA at ff_hot in power-down.** One L = 0.15 reset PMOS was
the only off device in its path. The reset pair is now L = 0.5, W = 2, which
gives 0.12 to 0.17 nA.

**The timer stuck at ss_cold with STOP high and 37 uA drawn.** The feedback NMOS
overcame the reset pair. The feedback is now a switched copy of the sink,
eight times its current, bounded near 0.7 uA.

**The time-out read 0.75 us at tt and 0.96 us at ff_hot.** The timing MIM went
from 5 x 5 to 4 x 4 um.

**d_cosim lost its ports on alterparam and reset.** Icarus restarted with no
inputs or outputs, so the two loss runs share benches/lib/loss_run.spice in two
decks. Note also that `--at` cannot override a deck's own `.param`, because the
deck's later line wins.

## Whole-macro bench

**The osc bench released CLK_OUT with no amplifier.** The crystal was precharged to
full swing, and with a Q of 50,000 the tank alone rings for about 1 ms. In a
scratch copy with the gates of M1 and M1B tied to VSS, QUAL rose at 3.66 us and
READY at 69.7 us at tt. The crystal is now precharged to a twentieth of that
swing, the run is 170 us, and `released` needs the XIN swing at the end to be at
least twice the swing just after self-bias. The same dead copy now reads
released = 0 (XIN fell from 52.3 to 19.8 mV pp at tt).

**A tenth of the precharge still qualified a dead amplifier at ff_hot.** QUAL rose
at 20.5 us in a 30 us run with M1 and M1B off, because the QUAL threshold is
lowest there. With a twentieth QUAL stayed low.
To shorten the run the precharge was later raised to an eighth, which lets a
dead amplifier qualify, and the growth condition alone tells it apart (see
simulation time).

**Latches and flops lost state in ngspice.** The kit's cell SPICE gives its
transistors no junction areas, so storage nodes carry almost no capacitance and
can flip within one time step. The benches now take the clock gate, the buffers
and the qualifier's cells from their extracted layout. The slicer's own kit cells
still run from the kit's SPICE, because xo_slicer is a listed leaf. With
extracted cells and the default trtol, qual_tran at ff_hot counted exactly 1024
and 1056 edges (13 min 0 s of CPU against 22 min 9 s with the kit's SPICE and
trtol=1). No other corner was run without trtol, so the deck keeps trtol=1.

**CLK_OUT carried a pulse 46 us before READY at ff_hot, unexplained.** With the
first-cut slicer and extracted kit cells, the clock gate's storage node fell from
1.98 V to 0.67 V within one time step of about 0.3 ns while SCLK was high and the
enable sat below 11 mV, and CLK_OUT rose to 1.94 V for about 0.5 ns (schematic
core). On the extracted core it came back at ff_hot with the first-cut slicer. Nothing in
the circuit drove that node. The extracted-core run with `.option method=gear` gave
the same kind of pulse (1.99 V), so the integration method alone does not explain it. With the second-cut
slicer the pulse did not appear at any of the five corners on the extracted
core (CLK_OUT stayed below 1 mV before READY). Its cause was not found. The osc bench's `released` figure
reads 0 on any CLK_OUT pulse before READY, so a return of it fails the
whole_circuit row.

**ipd read 90.2 uA at ff_hot after the slicer changed** (extracted core). The bench started from a
static operating point at full supply with PD high. The two PD flops are clocked
only on SCLK's falling edge, and SCLK is held low, so nothing set their state,
and the operating point left one of them balanced (internal nodes at 0.82 to
1.27 V), drawing crowbar current. The same deck run from a shell without signoff's
settings landed in a clean state (0.068 uA), so which state came out was chance.
A powered-up macro has no such state, because PD must be high while VDD ramps. The
ipd bench now ramps VDD and PD together from 0 V over 1 us and reads the current
from 5 to 6 us, which gave 0.069 uA at ff_hot and 0.0016 uA at tt.

**signoff hides the extracted kit cells under a listed cell.** While xo_qual was a
listed cell, its 23 cell types ran from the kit's SPICE. ipd and qual_tran now
include the qualifier's netlist themselves.

## Drawn core

The core (xo_bias, xo_amp and xo_boost) is drawn by `layout/xo_core.tcl` as one
flat cell of 197.5 x 176.0 um. Figures in this section come from
`signoff run signoff/xo_core.toml` and from `signoff sim` of the models
configuration at tt, on the extracted core.

**LVS counted the dummies as extra devices.** The first dummies had their gates on
VBP or VSS while source and drain sat on another net, so netgen did not drop them as
shorted. Each dummy's gate now goes to its own source and drain net.

**Magic found 255 latch-up errors (diffusion more than 15 um from a tap).** 235
were in the PMOS block and 20 in the NMOS block. Tap strips now run under every
row of both blocks.

**A via4 on a MIM top plate broke the metal5 width rules.** It landed on the
MIM's own contact. The via4s now sit on metal4 tabs beside the plates.

**The MIMs were placed one unit off.** `getcell` aligns a cell by its bounding
box. The script now places them with the `child 0 0 parent x y` form.

**core_rneg was first judged on the schematic.** xo_caps and xo_slicer were listed
in the core's configuration without a layout, which made signoff treat the bench
as a schematic run. The rneg deck now includes their netlists itself.

**The osc bench took more than 33 CPU minutes at tt on the extracted core.**
Magic's netlist has 569 separate MOS fingers, against 9 minutes on the schematic.
`scripts/merge_fingers.py` merges parallel fingers with the same nets into one
device with `mult` and `m`, which the kit's mismatch terms divide by
(`sqrt(l*w*mult)`). The merged netlist gave the same rneg at every corner and
the same gsup at tt as the finger-level one, and the osc bench took 9 min 6 s at
tt. The ripple bench read 0.507 ns merged against 0.606 ns finger-level at tt.

## Drawn macro

The macro is drawn in two levels. `layout/xo_analog.tcl` places the four drawn
leaves and joins them with explicit straps, which it draws in a cell of their
own (xo_analog_wiring). `layout/radiant_quartz.tcl` places that analog part and
the qualifier as the OpenROAD flow routed it (6_final.gds), inside a VSS ring on
metal3 and a VDD ring on metal4, and writes the GDS and the LEF. Figures in this
section come from `signoff sim` runs of 2026-12-26 on the drawn cells, named in
each entry, unless they name the full run.

| Cell | Script | Size (um) | Matching and placement |
|---|---|---|---|
| xo_core | layout/xo_core.tcl | 197.5 x 176.0 | as before, placed mirrored so that XOUT and XIN leave on the left of its ports |
| xo_caps | layout/xo_caps.tcl | 135.84 x 136.4 | two 2 x 4 arrays of 30 x 30 um units, top plates on the pins, one metal3 VSS plate under both |
| xo_slicer | layout/xo_slicer.tcl | 214.0 x 160.0 | replica, slicer and qualifier first stages interdigitated (R S Q R R Q S R R S Q R) in one NMOS and one PMOS row with dummies; RB, RB2 and ROFF as legs side by side; MOFF and MOFD in one array; CC and CC2 with the bottom plate on XIN; CRAIL and CDAMP in their own column beside the rows |
| xo_edge_timer | layout/xo_edge_timer.tcl | 52.9 x 54.2 | timing MIMs beside their current sources, the reset pairs beside them |
| xo_analog | layout/xo_analog.tcl | 367.25 x 360.0 | the leaves and their straps |
| radiant_quartz | layout/radiant_quartz.tcl | 390.0 x 382.0 | xo_analog, the routed qualifier and the supply rings |

The capacitors sit above the core on the pad edge and the slicer beside them,
with the timer right of the core and the qualifier below the slicer. XIN and
XOUT leave the core into a channel above it and run short and wide into their
plates and out to the pad edge. The other ports turn right, the rightmost
lowest, so that no run crosses another. VBP runs between VDD guard lines on
metal2 over a VDD plate on metal1, up the gap between the capacitors and the
slicer. Where XIN's metal4 run to the slicer crosses VBP, a VDD plate on metal3
lies between the two. The VDD ring is open on the pad edge, so that XIN and XOUT
cross the rings under VSS metal only.

The benches take the drawn wiring between the leaves, not an estimate.
`scripts/extract_wiring.tcl` extracts xo_analog_wiring alone, and
`scripts/wires_spice.py` writes it as the subcircuit xo_analog_wires (XIN, XOUT,
VBP, VDD, VSS) with every coupling between those nets on its own pair. The
substrate is VSS, and couplings to the other nets, which are driven or held at
DC, go to VSS. It holds 83.9 fF from VBP to VDD, 2.2 fF from VBP to VSS, 27.1 fF
from XIN to VSS, 23.6 fF from XOUT to VSS, 3.7 fF between XIN and XOUT, 1.8 fF
from XIN to VDD and 0.13 fF from XIN to VBP. The estimate that it replaces put
100 fF from each pin to VSS, 10 fF between the pins and nothing on VBP. The
leaves' own wiring comes from their extractions, and the slicer's fingers are
merged as the core's are.

**gsup crossed its 10 uA/V limit on the whole extracted analog part.** Once the
drawn wiring replaced the estimate, gsup read 9.68 uA/V at ss_cold on the
leaves, and the analog part extracted whole read 10.10 uA/V at ss_cold and
9.97 uA/V at ss_hot (`signoff sim benches/macro_long.toml gsup`). Three
couplings carried most of it, each fixed in turn:
- VBP's channel and riser had 6.9 fF to the substrate. A VDD plate on metal1
  now lies under the whole run, which moved VBP's ground share in the wiring
  from 7.8 to 2.2 fF.
- The slicer's second cut ran VBP on its own channel track with 10.7 fF to VSS.
  A VDD plate on metal1 under that track took it to 9.2 fF.
- XIN coupled to VDD. Its run to the pad lay 1 um above the core's VDD strap
  for 96 um, its riser to the slicer lay 0.85 um from a VBP guard, and its
  metal4 crossed a wide VDD plate over VBP. Deleting the XIN-VDD capacitors
  from the extracted netlist lowered gsup by 0.033 uA/V per fF, against
  0.006 uA/V per fF on XOUT. XOUT now runs next to the core's strap with XIN
  above it, the riser keeps its distance from the guard, and the crossing is
  1.5 um wide, which took the wiring's XIN-VDD from 4.1 to 1.8 fF.

The whole extracted analog part now reads 9.88 uA/V at ss_cold and 9.74 uA/V at
ss_hot, and the leaves with the drawn wiring read 9.60 uA/V at ss_cold
(`signoff sim` of that layout, 2026-12-26). The margin on the whole part was
0.12 uA/V, and the core's own VBP had 19.6 fF to VSS, which is taken further
below.

The ripple bench on the whole extracted analog part read a period modulation of
0.783 ns at ss_cold and 0.531 ns at ss_hot with the final layout, against 1.5 ns
(`signoff sim benches/macro_long.toml ripple`, 2026-12-26, about 24 CPU minutes
a corner beside a CI run), and 0.686 and 0.568 ns with the slicer's first cut.

**The whole part kept only 0.12 uA/V of gsup margin, and a range crossing missed
the limit.** On the whole extracted analog part, gsup read 9.878 uA/V at ss_cold
and 10.13 uA/V at ss, 1.62 V, 85 C with low resistance and capacitance. Removing
one coupling capacitor at a time from the whole part's netlist with `alter` gave
the cost of each fF:

| Coupling | gsup per fF (uA/V) |
|---|---|
| VBP to VBN | 0.13 |
| VBN to VDD, or to a net that follows VDD (VBPC, P1, NB, N2, VBPCB, XS, PD_B) | 0.08 |
| VBP to VSS, or to a net held near VSS (VBNC, PD_A, IREF, BOOST, SCLK) | 0.05 to 0.07 |
| XIN to VDD | 0.025 to 0.033 |
| VBPC to VBNC | 0.027 |
| VBP to VDD | about 0 |

A VDD plate beside VBP adds nothing, so no bypass was added, and a narrow VDD
strip under a bus does little: in Magic's extraction a fixed share of each
metal edge's fringe goes to the substrate whatever lies below it (a 70 um
metal2 wire over a wide n-well kept 1.16 fF to VSS with 8 um of metal1 around
it). What counts is how long the VBP wiring is. The core now joins its four
lower mirror gate buses on a metal3 strap inside the n-well, so only one bus
crosses the channel, lays wide VDD plates on metal1 over the left channel, above
the PMOS block and under the VBP and P1 tracks, puts VSS between the grounded
bias nets (IREF, VBNC) and the nets that follow VDD, and moves VBN's track
beside the NMOS block so that its buses cross no PMOS bias net. The slicer's
VBP run got a wide VDD plate below it. VBP to VSS fell from 19.55 to 7.59 fF in
the core and from 33.1 to about 17 fF on the whole part, and
VBPC to VBNC from 13.2 to 1.3 fF. XIN gained 0.25 fF and XOUT 2.4 fF in all,
and VBN's buses now cross the XIN track with 5.8 fF, about 3e-4 of the swing
against VBN's filter capacitor.

| Corner or crossing | Whole part, before (uA/V) | after (uA/V) |
|---|---|---|
| tt | 9.067 | 7.328 |
| ss_hot | 9.744 | 8.007 |
| ss_cold | 9.878 | 8.173 |
| ff_hot | 8.749 | 6.995 |
| fs_hot | 9.565 | 7.845 |
| ss, 1.98 V, -40 C | 9.083 | 7.360 |
| ff, 1.62 V, 85 C | 9.344 | 7.603 |
| ff, 1.98 V, -40 C | 8.852 | 7.098 |
| sf, 1.62 V, 85 C | 9.204 | 7.498 |
| sf, 1.62 V, -40 C | 9.639 | 7.945 |
| fs, 1.62 V, -40 C | 9.457 | 7.741 |
| ss, 1.62 V, 85 C, low R and C | 10.132 | 8.352 |
| ff, 1.98 V, 85 C, high R and C | 8.515 | 6.805 |

The corners come from `signoff sim signoff/radiant-quartz-macro.toml gsup` and
the crossings from `signoff sim benches/macro_crossings.toml gsup`, which runs
the whole part's gsup and rneg decks at the eight crossings, on 2026-12-26. The
macro's rneg moved by less than 0.1 ohm at every corner and crossing (424.49 ohm
at ss_hot), and the core's rows on the leaves with the drawn wiring still hold
(gsup 6.72 to 7.90 uA/V, rneg 424.44 ohm at ss_hot). The slicer's QUAL threshold
over 20 samples at tt read 25.98 to 32.42 mV. The ripple bench on the whole
part at ss_cold read 0.766 ns of period modulation, against 0.783 ns before
(`signoff sim benches/macro_long.toml ripple --corner ss_cold`, 712 CPU
seconds, with the timer plate below still in place), and 0.676 ns on the final
layout at commit 7d861bf (658 CPU seconds). The couplings left are VBPC to VSS (12.6 fF,
about 0.14 uA/V), VBP to VBNC inside the cascode device (3.0 fF, 0.20 uA/V), the
slicer's VBP to its rail nodes (about 5 fF, 0.25 uA/V) and the 161 um VBP run of
the wiring up to the slicer.

**A VDD plate under the timer's VBP bus made CLK_OUT fall before STOP.** The
timer first got a VDD plate on metal1 under its VBP gate bus and guarded
tracks, worth 0.04 uA/V of gsup. In the clean-clone run at commit 34da4f2 the
stop_forces_low row then read 0 at ss_cold on the extracted timer: CLK_OUT fell 58 ps before STOP
crossed mid-rail (lag -0.058 ns), against +0.526 ns without the plate. The
plate slowed STOP's rise, so the clock driver's inverted input switched before
STOP's midpoint. The plate was taken out, and the whole part reads the figures
of the table above, with the timer's time-out back at 0.433 to 0.818 us and the
lag at 0.012 to 0.526 ns over the corners (`signoff sim` at each corner,
2026-12-26). The lag stays the timer's weakest figure.

**The missing-edge timer's time-out grew by 20 to 25% once drawn.** Its wiring
adds about 9 fF on TH and 11.5 fF on TL, which took the time-out to 0.94 us at
ss_hot against the 1 us limit. The timing MIMs went from 4 x 4 to 3.5 x 3.5 um,
and `signoff run signoff/xo_edge_timer.toml` read 0.43 to 0.82 us. A first
routing with TH, TL and NB on adjacent tracks had added 25 fF to each timing
node (1.2 to 1.5 us at the hot corners); TH now runs on its own wire.

**CLK_OUT fell before STOP crossed mid-rail.** The drawn timer's unit inverter
drove STOP with a slower edge, so the and2b_4 switched first, 4 ps ahead at
ff_hot, and the row stop_forces_low read 0. An inv_2 mended ff_hot but left
fs_hot 81 ps ahead in the full run of 2026-12-26, where the slow PMOS makes
STOP's rise slow and the fast NMOS puts the and2b_4's input trip low. STOP now
comes from an inv_4, and CLK_OUT falls 12 to 76 ps after STOP's mid-rail
crossing at every corner (`signoff sim` of edge_timer).

**Full top-plate contacts put the load capacitors over their budget.** Magic
counts metal4 over a MIM plate as wiring to the bottom plate, which added 0.7 pF
and gave 17.04 pF at ss_hot. The contacts now cover 30% of each plate.

**Flattened kit cells failed licon.11 in Magic.** Pin contacts painted into a
flattened cell replaced its diffusion contacts. The slicer and the timer place
the kit cells whole.

**The drawn slicer moved the QUAL threshold and the duty.** The rail-domain
stages run on microamps, so their wiring counts. The first cut routed every
stage through a shared track channel (O1 54 fF, OQ 49 fF, O2 and O3 30 fF, PQB
26 fF), and at tt it read a QUAL threshold of 33.4 to 39.3 mV over 20 samples,
one of which never rose, against 24.7 to 31.0 mV on the schematic. SCLK's duty
read 51.8 to 53.4% at tt and up to 54.4% at ff_hot, and the idle slicer toggled
every few microseconds at ff_hot, where the startup row read 140 us. Removing
the wiring on OQ, PQB and PQ from the extracted netlist took the threshold from
36 to 29 mV. The second cut joins each stage to the next locally and moves
CRAIL and CDAMP off the rows, which halved most of that wiring (O1 32.7 fF, OQ
29.6 fF, O3 18.1 fF, PQ 9.8 fF), but the threshold still read 4.6 to 5.5 mV high
and the duty 1.3 to 2.9% high, and startup read 136 us at ff_hot. About 11 fF on
O1 and OQ comes with the interdigitated fingers themselves. The third attempt
sets the sizes on the extraction: ROFF is 8.6 um instead of 11.5 um, and MP3 and
MPY go back to W 2 and W 3 (see the duty entry below). The extracted slicer's
nominal QUAL threshold now reads 25.8 mV at ff_hot to 32.0 mV at ss_hot,
against 26.7 to 32.7 mV on the schematic, and startup reads 14.7 us at ff_hot.

**The nominal CLK_OUT duty sat 1 to 2% under 50%, and the systematic part is in
the rail-domain stages.** A bench that drives the slicer through the clock gate
and the CLK_OUT driver (`make duty-clk`, benches/duty_clk.sp) read O3's duty at
48.0 to 48.6% from 80 to 480 mV of XIN amplitude at tt. The level shift's output
follows O3 within 0.3%, and the kit cells after it move the duty by at most
0.5%. O3 rises late because its PMOS is a unit lvt device on a 0.6 to 1.2 V rail.
On the schematic, MP3 at 2.5 times MN3 and MPY at twice MPX brought CLK_OUT to
49.3 to 50.8% at every corner. Once the slicer was drawn, its wiring moved the
duty up by 2 to 3%, and with those sizes the idle slicer toggled at ff_hot, so
MP3 and MPY went back to their earlier sizes. On the extracted slicer CLK_OUT's
duty reads 48.05% (fs_hot, 480 mV) to 51.16% (ss_cold, 76 mV), from 76 to 480 mV
of swing at every corner (`signoff sim benches/long.toml duty_clk`). The spread
over corners and swing is 3.1%, wider than the 49 to 51% aim, so the aim is
missed after three attempts and stands in `signoff/pending` with this figure.

**At tt every rneg mismatch sample read below the nominal run, and at ss_hot
every one read above it.** The nominal run is the odd one out. In the exactly
matched nominal simulation the slicer's self-biased first stage holds stages 2
and 3 at their trip points, where the slicer loads XIN with -131 uS and 1.19 pF
at tt and +9 uS and 1.76 pF at ss_hot. Any imbalance of 0.1 mV or more, of
either sign, rails those stages and changes the load to about +35 to +41 uS and
0.9 to 1.0 pF, so every sample reads the same shift. A DC source of +/-0.1 to
+/-3 mV in series with RB in the nominal deck, with no mismatch at all, moved
rneg at tt from 599.4 to 555.1 to 560.7 ohm, and at ss_hot from 436.5 to 442.5
to 447.5 ohm. The sample decks differ from the nominal only in the kit's
mismatch switch and the seed, and the shift stays when only the MOSFETs'
mismatch is on. These runs used the committed slicer of that day through
scratch copies of signoff's own decks (build/rneg_study). The loop behind the
-131 uS at tt was not isolated. The samples show how a real part biases, and the
300 ohm limit holds with margin either way.

**Magic loaded the previous run's cell.** The assembly scripts add the layout
folder to Magic's path, so `load xo_analog` read the last run's cell and the new
straps were painted over the old ones (LVS shorted PD_A to VSS). Each script now
deletes its own cells first.

**The routed qualifier lost its cells in the macro's GDS.** The flow's GDS was
read with `gds readonly` by a relative path, which no longer held once the
script moved into the layout folder to write. The path is now absolute.

## Slicer rail damping

**The slicer's rail rang near 20 MHz.** The Rneg sweep of the datasheet showed a
sharp step near 19.5 MHz at tt and a kink near 14.5 MHz at ss_hot, and a
scratch transient of the idle slicer, kicked with 100 fC, rang at 18.2 MHz and
grew to about 9 mV peak to peak at the first stage's input. An .ac run of the
slicer alone at tt (1 kohm and 18 pF drive) gave 4.1 dB from XIN to the first
stage's input at 20 MHz and 26 dB to the rail. The rail is a capacitor fed by a
current source, and the PMOS sources on it, whose gates sit behind Cc and Rb,
look inductive, so the rail and CRAIL form a resonator. A low-pass in Rb's
bias path changed nothing, and a rail capacitor of 29 pF only moved the peak to
about 9 MHz. A resistor of about 5 kohm in series with CRAIL removed the peak
and raised rneg at ss_hot from 405 to 464 ohm, but it moved SCLK's duty at
0.5 V to 44.7% at fs_hot, because CRAIL no longer supplied the edge current.
The fix keeps CRAIL on the rail and adds a snubber of 2.5 kohm (res_high_po)
and 10 pF (MIM) beside it. In `signoff sim` runs of 2026-12-25 after the fix,
the gain to the first stage's input is at most -1.3 dB up to 100 MHz at tt,
rneg at ss_hot is 436.5 ohm, SCLK's duty at 0.5 V is 48.2 to 48.5% at fs_hot,
the duty at 60 mV over 20 samples at fs_hot is 46.88 to 49.69% (46.49% before)
and period_mod at ss_cold is 0.714 ns (0.787 ns before).

## Hand analysis

`make hand CORNER=... TEMP=...` runs `scripts/hand_analysis.py` as the hand bench.
It reads each stage's operating point from ngspice through the corner's header
and the configured netlist, characterises each device type at its own W/L and
bias in a one-device deck, and applies the small-signal cells of the course
textbook (translated title "Analysis of Analog CMOS Integrated Circuits at Small
Input Signal"): gm and gds from section 1.3, the cascoded load from section
2.1.3, the common-source gain from section 2.2.1 and the push-pull gain from
section 2.2.2. The pin capacitances come from the .ac admittance matrix at
16 MHz. The table below is from `signoff sim signoff/radiant-quartz.toml hand
--corner C` on 2026-12-25, extracted core, schematic slicer and capacitors.

| Figure | tt | ss_hot | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| gm1, hand / ngspice (mS) | 3.700 / 3.660 | 3.274 / 3.232 | 4.210 / 4.160 | 3.364 / 3.320 | 3.307 / 3.270 |
| gm with boost, hand / ngspice (mS) | 14.09 / 13.70 | 12.33 / 11.97 | 15.95 / 15.49 | 12.79 / 12.40 | 12.46 / 12.10 |
| Rneg, hand / ngspice (ohm) | 608 / 638 | 415 / 405 | 560 / 598 | 602 / 586 | 470 / 457 |
| Rneg with boost, hand / ngspice (ohm) | 1179 / 1168 | 1124 / 1040 | 1219 / 1251 | 1158 / 1051 | 1163 / 1065 |
| amplifier gain at 1 kHz, hand / ngspice | -105.5 / -100.9 | -100.2 / -96.7 | -116.2 / -112.2 | -94.6 / -89.6 | -99.7 / -95.3 |
| slicer inverter gain, hand / inverter alone | -47.1 / -46.4 | -46.8 / -46.2 | -50.3 / -49.5 | -36.4 / -36.5 | -27.7 / -28.6 |
| load r_o = gm3 rds2 rds3 (Mohm) | 0.85 | 0.65 | 0.60 | 1.02 | 0.71 |
| C1, C2, C3 (pF) | 17.3, 17.5, 3.12 | 23.4, 19.3, 3.12 | 21.3, 19.3, 3.12 | 17.0, 15.8, 3.13 | 19.9, 19.3, 3.12 |
| least gm for 300 ohm (mS) | 1.72 | 2.33 | 2.16 | 1.58 | 2.06 |

Hand and ngspice agree within 0.94 to 1.10. The boosted Rneg reads up to 10%
high at the hot corners because the formula has no loss at XOUT, where the four
M1 copies and their loads give 133 to 149 uS. At tt and ss_cold the slicer gives
XIN a negative conductance (-130 and -223 uS), which ngspice counts and the
formula cannot, so there the hand figure is 5 to 6% low. The slicer's own rail
follows its input at 16 MHz, so its textbook gain is compared with the inverter
pair alone, rail held.

**The slicer loads XIN more than the budget.** At ss_hot C1 reads 23.4 pF
against the 19.8 pF budget. With the slicer's XIN pin moved to a dummy node in
a scratch copy of the hand deck, C1 fell to 19.4 pF and Rneg rose from 405 to
466 ohm; at tt the same edit gave 588 against 638 ohm. The slicer's input
stage is active at 16 MHz and its effect changes sign with the corner. These
figures are from before the slicer's rail was damped, which
raised rneg at ss_hot to 436.5 ohm (see Slicer rail damping).

## Real-number model

The model (`model/xo_model.sv`) follows the crystal's envelope A at XIN,
dA/dt = A (Rneg(A) - Rm) / (2 Lm), with Rneg from the three-capacitor formula
and gm replaced by gm / sqrt(1 + (A / knee)^2). BOOST selects the amplifier's or
the amplifier and boost's gm, knee and pin capacitances. A noise floor of 1 uV
holds the envelope until the bias has settled. The slicer toggles at the pulled
crystal frequency once A exceeds its offset, with a high phase of
1/2 - asin(Vos / A) / pi of the period, delayed by the slicer's delay. QUAL rises
once A has been above the threshold for the rise time and falls once it has been
below for the drop time. The qualifier RTL drives BOOST, READY and CLK_OUT.

The wake bench (`model/wake.py wake`) takes every parameter from block runs at
its own corner, through the corner's header and the configured netlist:

| Block run | Figures for the model |
|---|---|
| `model/blocks/core_y.sp`, .ac at 16 MHz, each pin driven in turn, boost low and high | gm, C1, C2 and C3 from the admittance matrix |
| `model/blocks/core_dc.sp`, the core's current into XOUT along the Pierce swing (XIN at bias + u, XOUT at bias - (C1/C2) u) at ten biases | the knee, from the describing function with the bias set where the mean current into XOUT is zero |
| the edge_timer bench's deck | the missing-edge time-outs with SCLK resting high and low |
| the startup bench's deck | bias delay (settle_us) |
| the slicer_match bench's deck, nominal | offset implied by the duty at 60 mV, delay, QUAL threshold, rise and drop times |
| `benches/lib/board.spice` | the bench crystal's Rm, Lm, Cm and C0 |

The timer model (`model/xo_edge_timer_model.sv`) raises STOP from power-up and
one time-out after the last SCLK edge. The model bench (`model/wake.py
agreement`) compares the model's Rneg at A -> 0 with the rneg bench's
transistors. The logic bench also runs on the model (`tests/logic/model_bench.sv`,
with a bench crystal of a tenth of the real Lm so that each wake-up takes about
120 us): release at edge 1056 with BOOST off at 1024, power-down after two
falling edges, a latched loss when the crystal opens, a restart on a PD pulse
and a dead crystal. `make model-check` runs the model against its
own equations (Rneg of 444 ohm for 3.2 mS and slow pins, growth rate, SCLK
period and duty, QUAL timing, power-down) in Icarus and as a Verilator build.

Figures from the wake and model benches of the clean-clone `.ci/run` of
2026-12-25 at commit 97b5927, extracted core, schematic slicer, timer and
capacitors:

| Figure | tt | ss_hot | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| gm running / with boost (mS) | 3.70 / 13.94 | 3.27 / 12.17 | 4.20 / 15.74 | 3.36 / 12.66 | 3.31 / 12.30 |
| knee running / with boost (mV) | 125 / 134 | 140 / 152 | 109 / 117 | 139 / 148 | 140 / 151 |
| C1, C2 (pF) | 18.8, 17.5 | 21.2, 19.3 | 21.2, 19.3 | 16.9, 15.8 | 20.0, 19.3 |
| bias delay (us) | 16.2 | 19.9 | 19.7 | 15.7 | 20.3 |
| slicer offset (mV) | 2.13 | 1.67 | -1.51 | 3.27 | 3.62 |
| QUAL threshold (mV) | 28.1 | 32.4 | 28.3 | 26.4 | 32.5 |
| timer time-out, high / low (us) | 0.55 / 0.55 | 0.76 / 0.77 | 0.40 / 0.40 | 0.72 / 0.72 | 0.64 / 0.64 |
| model Rneg running / with boost (ohm) | 576 / 1191 | 446 / 1144 | 561 / 1216 | 603 / 1157 | 469 / 1158 |
| growth time constant with boost (us) | 52.8 | 55.0 | 51.6 | 54.4 | 54.3 |
| wake_ms | 0.623 | 0.658 | 0.615 | 0.636 | 0.651 |

At tt the model's Rneg is 575.8 ohm against the transistors' 599.4 ohm, an error
of 3.9%, and 1191 against 1174 ohm with the boost (1.5%). Every corner meets the
0.8 ms stretch row. Each wake run takes about 3 minutes of CPU, two of them in
the core_dc deck, whose operating points each need gmin stepping. The model
itself runs in about 1.5 s.

What the model leaves out: the factor 1 / sqrt(1 + (A / knee)^2) matches the
describing function to a few percent up to about 0.4 V of XIN swing and falls
too slowly beyond it (0.24 against 0.19 at 0.5 V at tt), so the settled
amplitude after release reads high. The first cut took the knee from XIN alone
at a fixed XOUT; taking it along the Pierce swing moved it by less than 1% at
tt (125.4 to 125.2 mV). The bias delay is the startup bench's
2 mV settling time, which is later than the moment the amplifier first has
gain, so the wake figure errs long. The QUAL rise time is taken at twice the
threshold.

**The first trial of the wake bench read 1.23 ms.** It ran the model by hand with
trial figures (3.2 and 12.8 mS, 18 pF pins), not from block runs. The bench started PD high at its declaration,
so the count's asynchronous reset saw no edge, the count stayed unknown and BOOST
with it, and the model grew on the running gm alone. The bench now raises PD at
1 ns, as the reset test does, and the same trial read 0.68 ms.

**The model's SCLK stayed high after PD_A in the Verilator build.** Verilator runs
a non-blocking assignment in an initial block as a blocking one, so the delayed
edge held the slicer's loop past PD_A. The slicer's delay now sits in its own
always block, and PD_A gates SCLK directly, as the transistors' cut does.

**A two-pin DC sweep of the core took 9 min 48 s of CPU at tt.** The first
describing function swept XIN and XOUT over a 81 x 81 grid, and ngspice needed
gmin stepping at every one of its 13,122 points. The block run now holds ten
fixtures at biases from 0.28 V below to 0.08 V above the self-biased point and
sweeps the swing along the Pierce line once (91 points), which took about
2 minutes at ss_hot in the clean-clone run. An earlier try of the grid also
failed outright, because ngspice does not expand `$&name` inside a `dc` line.

**The slicer's delay measure failed in 4 of 20 mismatch samples.** It looked for
the 40th rise of XIN through its bias, which some samples never reached within
the run, and signoff voided those samples. It now takes the first rise after
2.25 us, and all 20 samples at fs_hot ran.

**Open: one mismatch sample of osc was not released.** A scratch
`signoff sim ... osc --corner tt --samples 2` run of 2026-12-25 (before the
slicer's rail was damped) gave released = 0 in sample 2, with CLK_OUT at
1.818 V before READY. The nominal run released normally. The whole_circuit
rows take no mismatch samples, no waveform was kept, and the cause was not
found.

**The ripple figure depends on ngspice's settings.** The same ripple deck run
without signoff's `.spiceinit` gave 0.451 ns at tt against 0.553 ns under
signoff (before the slicer's rail was damped). The row is judged under
signoff's settings only.

## Qualifier through the OpenROAD flow

`make flow` runs `flow/run_flow.sh`, the kit's stock OpenROAD flow on xo_qual
for sky130hd, in an empty `build/flow` each time. The flow times the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5% derate, and
the flow bench (`make -s flow-figures`) reads each corner's worst slacks and the
detailed router's violations from the flow's reports, cross-checked against the
flow's own metrics. In `signoff sim signoff/radiant-quartz.toml flow` on
2026-12-25 the worst setup slack was 3.94 ns at slow, the worst hold slack
0.21 ns at fast, and the router left no violation. The worst setup path is the
6.25 ns bound on the asynchronous QUAL input; the clocked paths keep about 59 ns.
The flow takes about 70 s of wall time and 80 s of CPU.

The fastest view in the PDK is -40 C at 1.95 V, 30 mV short of the macro's
1.98 V, so the fast corner is that view. READY, BOOST and PD_A are bounded as
levels with no hold check, because the MCU and the analog read them as levels,
not as data timed against CLK_OUT.

**The flow's port buffering put a delay buffer on CLK_OUT.** A clkdlybuf4s15_1
between the clock gate and the port had a slew of 1.55 ns at slow against a
1.51 ns limit, and hit its 0.10 pF load limit. `DONT_BUFFER_PORTS = 1` leaves
the dlclkp_4 driving the port, and the violations are gone.

**Output delays gave a false -44 ns from PD to PD_A.** With output delays and a
max-delay bound on the same path, the timer subtracts the output delay from the
bound. The outputs now carry max-delay bounds only.

## Crossings

Each block's shortest bench ran once at the crossings of the range that the
sign-off corners leave out, with `signoff sim benches/crossings.toml BENCH
--corner NAME` on 2026-12-25, on the extracted core and the schematic slicer.
The slow and skew crossings carry high resistance and capacitance, the fast
ones low, except the two passive crossings named. Every figure met its limit, so
no crossing needed a mend and none became a row. The stab figure is the larger
of its two kicks.

| Crossing | rneg (ohm) | rneg boosted (ohm) | gsup (uA/V) | stab ratio | startup (us) | SCLK duty at 0.5 V (%) | SCLK duty at 50 mV (%) | QUAL threshold (mV) | duty at 60 mV (%) | QUAL drop (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.98 V, -40 C | 615 | 1242 | 7.74 | 6.7e-05 | 25.7 | 49.4 to 49.8 | 50.9 to 51.2 | 28.3 | 50.5 to 50.9 | 0.43 |
| ff, 1.62 V, 85 C | 572 | 1038 | 8.13 | 0.0026 | 13.6 | 48.6 to 48.9 | 48.1 to 48.4 | 26.9 | 48.1 to 48.3 | 0.47 |
| ff, 1.98 V, -40 C | 765 | 1004 | 7.53 | 0.0026 | 13.1 | 49.0 to 49.7 | 49.5 to 49.8 | 23.7 | 49.2 to 49.7 | 0.30 |
| sf, 1.62 V, 85 C | 446 | 1056 | 7.98 | 6.2e-05 | 19.3 | 49.1 to 49.3 | 50.4 to 50.7 | 32.2 | 50.2 to 50.5 | 0.73 |
| sf, 1.62 V, -40 C | 560 | 1097 | 8.64 | 6.2e-05 | 18.9 | 50.5 to 51.0 | 52.4 to 52.7 | 28.1 | 52.3 to 52.5 | 0.32 |
| fs, 1.62 V, -40 C | 562 | 1098 | 7.01 | 0.016 | 20.1 | 48.7 to 49.1 | 48.5 to 49.0 | 28.8 | 48.4 to 48.8 | 0.36 |
| ss, 1.62 V, 85 C, low R and C | 566 | 1166 | 8.84 | 7.9e-05 | 13.8 | 48.8 to 49.1 | 49.4 to 49.7 | 27.6 | 49.1 to 49.4 | 0.58 |
| ff, 1.98 V, 85 C, high R and C | 461 | 1080 | 7.20 | 0.0011 | 17.8 | 48.7 to 49.3 | 48.6 to 49.1 | 32.5 | 48.6 to 49.1 | 0.65 |

The sf, -40 C crossing has the slicer's duty furthest from 50%, so slicer_match
also ran there with 20 mismatch samples: the duty at 60 mV read 50.6 to 53.9%
and the QUAL threshold 24.9 to 33.8 mV (sigma 2.14 mV). The slicer helper's
scratch runs at ff, 1.98 V, -40 C gave 20.6 to 29.5 mV over 20 samples, which
leaves 0.64 mV to the 20 mV limit. The core benches also ran at the same
crossings on the schematic core before it was drawn, and every figure met its
limit there too (rneg at least 462 ohm at sf, 85 C).

## Simulation time

CI must end within 120 minutes on a machine that may have only two cores, so
the whole `.ci/run` is held to 200 CPU minutes. The first whole-macro run, with
the qualifier as 735 transistors, took 47 min 26 s of CPU for 100 us at tt, so
the osc bench runs the qualifier's registers in Icarus through ngspice's
d_cosim and keeps the clock gate and the drivers of BOOST, PD_A and READY as
kit cells. ipd runs the logic as transistors.

### The osc bench

**The whole-macro run took most of CI's time.** A clean-clone run at commit
8b57ae4 took 486 CPU minutes, about 285 of them in the osc bench, and failed,
because two of its osc runs did not end within their 60-minute time-out. The old deck ran
170 us of the whole extracted macro with the crystal precharged to a twentieth
of full swing. Split at its phase boundaries with `stop when` and `rusage
everything`, it spent its points as follows (extracted leaves and wiring at tt,
`signoff sim` of a copy of the deck beside other work on 2026-12-26, load
average 5 to 9 on 8 cores; 23.6 CPU minutes in all, 473,074
points and 2.12 million Newton iterations):

| Phase | Span at tt | Points | Iterations | Analysis time |
|---|---|---|---|---|
| self-bias | 0 to 22 us | 53,774 | 201,745 | 164 s |
| growth to QUAL | 22 to 72.1 us | 133,548 | 586,228 | 453 s |
| count of 1056 edges | 72.1 to 138.1 us | 181,235 | 826,466 | 507 s |
| released | 138.1 to 170 us | 104,517 | 509,866 | 516 s |

Every phase costs about 2,700 points a microsecond (about 170 a cycle at the
0.5 ns step cap), and the released phase about 3,300. Only the count is needed
whole, so the deck now keeps the count and cuts the rest:

- The crystal is precharged to an eighth of full swing (vpre 250 mV), so QUAL
  rises at 8.9 to 24.9 us, as self-bias settles, instead of 72 to 78 us.
- The run stops 7.5 us after READY, which holds the 16 first and about 100
  later released cycles that the duty and current rows read, instead of about
  500.
- The clkbuf_16 behind CLK_OUT, a bench load, is its input capacitance (7.4 fF
  from the kit's Liberty at tt) beside the 100 fF of wiring. Its supply was the
  bench's, so the running current is unchanged.

The new deck ran beside the old one at tt and ss_cold on the extracted leaves
and wiring (`signoff sim`, 2026-12-26, the same machine and load). The release time moves with the precharge, so the table compares the
count (QUAL to READY), the XIN swing in the last microsecond before READY, the
duty of the first 16 released cycles and of cycles 17 to 116, and the current
over cycles 17 to 116.

| Figure | tt, old | tt, new | ss_cold, old | ss_cold, new |
|---|---|---|---|---|
| QUAL (us) | 72.10 | 17.29 | 77.73 | 24.48 |
| READY (us) | 138.08 | 83.27 | 143.70 | 90.46 |
| QUAL to READY (us) | 65.98 | 65.98 | 65.98 | 65.98 |
| XIN swing before READY (mV pp) | 219.4 | 219.7 | 225.6 | 225.8 |
| duty, first 16 cycles (%) | 48.40 to 48.64 | 48.47 to 48.56 | 49.76 to 50.08 | 49.68 to 49.95 |
| duty, cycles 17 to 116 (%) | 48.32 to 48.56 | 48.42 to 48.56 | 49.68 to 49.92 | 49.66 to 49.92 |
| running current (uA) | 324.3 | 323.9 | 316.6 | 316.4 |
| CLK_OUT before READY (mV) | 0.62 | 0.76 | 0.46 | 0.42 |
| CPU time (min) | 23.6 | 10.6 | 23.8 | 11.8 |

Duty agrees within 0.13%, the swing within 0.2% and the current within 0.2%.

**Looser tolerances moved the duty and flipped the clock gate's latch.** A
third deck added abstol 1e-11, vntol 1e-5 and chgtol 1e-13 to the new one and
took 6.9 and 7.2 CPU minutes. Its duty moved by up to 0.58% at ss_cold (49.19
against 49.76% over the first 16 cycles, 49.10 against 49.68% later) and by
0.40% at tt, so it was dropped. The same options in the dead-amplifier runs
below put a 1.81 V CLK_OUT pulse before READY at tt (none at ff_hot), and 1.81
and 1.99 V pulses at tt and ff_hot with the kit's cell SPICE in place of the
extracted cells. The default tolerances kept CLK_OUT below 1 mV before READY
in the dead runs at tt and ff_hot, and at ff_hot with the kit's cell SPICE. A
change of `option` after a `stop` does not take effect on `resume` (checked on
a small deck), so the released window cannot get tighter tolerances than the
count within one run.

**A dead amplifier now qualifies, and released still reads 0.** With the
gates of M1 and M1B tied to VSS in a copy of the extracted core, the new
precharge raised QUAL at 21.3 us at tt and 13.4 us at ff_hot, and READY came
66 us later. The XIN swing fell from 94.6 to 55.0 mV pp at tt and from 100.2
to 59.6 mV pp at ff_hot, so `released`, which needs the swing at the end to be
at least twice the swing at 21 to 22 us, read 0. With the amplifier the swing
grows from 52 to 61 mV pp to 214 to 236 mV pp at every corner.

The new deck at the other corners (extracted leaves and wiring, `signoff sim
signoff/radiant-quartz.toml osc --corner ss_hot,ff_hot,fs_hot -j 3` on
2026-12-26, beside other work) released CLK_OUT at
90.8, 74.8 and 89.1 us with duty 48.23 to 48.50, 48.64 to 48.77 and 48.54 to
48.67%, and took 27.4 CPU minutes for the three.

### slicer_match, the wake bench and ripple

**slicer_match spent three transients a sample, each waiting for its swing.**
It now runs two. The release-swing run keeps its timeline, because the duty is
read while the slicer's input still settles after power-up, and takes a 2 ns
step cap with `trtol=1` in place of a 0.25 ns cap. Against a run at a 0.1 ns
cap it reads closer than the old deck did (tt sample 16: 49.50 to 49.77%
against 49.49 to 49.66%, where the old deck read 49.31 to 49.75%). The
threshold ramp and the hold now share one transient. A sample-and-hold in the
bench stores the ramp's swing at QUAL's last rise, and the drive adds twice
that swing from 16.8 us, 6 us after the ramp, so that QUAL's detector has
recharged at ss_hot (it had reached only 1.40 of 1.62 V after 2 us). The deck
sets `qual_held` to 0 if the detector has not recharged to 0.99 VDD when the
hold starts. ngspice allows one step cap a run, so that run takes a 20 ns cap
and KLU, and two small sines on dummy capacitors pace its steps at about 2 ns
on the ramp and 1 ns over the first 0.3 us of the hold, where QUAL's rise time
is read. KLU moved one ss_cold sample's duty by 0.305% in the release-swing
run, so that run keeps the default solver.

Over 20 samples at tt and at ss_cold on the merged extracted slicer, old deck
against new with the same seeds (`signoff sim signoff/radiant-quartz.toml
slicer_match --samples 20`, 2026-12-26), the largest change of any sample was 0.26% of duty, 0.42 mV of QUAL
threshold, 0.037 us of QUAL drop and 0.1 ns of slicer delay, and every sample
passed every row in both. The old 1 ns ramp read the threshold about 0.2 mV
below a converged run. Wider tolerances moved QUAL's rise time by 10% and the
threshold by 0.7 mV, and `bypass=1` moved the threshold by 0.23 mV, so neither
was kept. A sample takes 12.6 s at tt and 15.0 s at ss_cold on an idle core,
against 23.0 and 23.9 s before, which misses its budget of 12 s a sample: most of
what is left is the 215 cycles that must run with a swing (2.6 us at the
release swing, 6 us of ramp and 4.8 us of hold).

**QUAL rises with no swing at the end of the power-up blanking at ss_cold.** In
16 of 20 samples at ss_cold, in the old deck and the new alike, QUAL goes high
when the blanking ends, about 1.8 us after power-down release, and stays high
for about 0.67 us while XIN carries no swing. In sample 3 the QUAL comparator's
input is still settling through its coupling capacitor (140 mV below its
reference at 1 us and 20 mV at 1.8 us), the comparator takes that as a swing,
and its output pulls the detector node down to 0.37 V. The qualifier clears its
count when QUAL falls, so no row fails, and the glitch shows only as
`qual_chatter_mv` of up to 25.6 mV. The blanking must outlast the settling at
cold (about 2.5 us), which needs a larger delay capacitor in the slicer and a
redraw, so it stands in `signoff/pending`.

**The wake bench's DC sweep needed gmin stepping at every point.** The core_dc
block run swept the swing in 91 DC points, each of which needed gmin stepping,
and took 80 s at tt and 123 s at ss_hot. It is now a 900 us ramp in a
transient with a corner at every 20 mV grid point, whose capacitive current
stays below 1 uA, and takes 8.3 and 12.1 s. Each block run's CPU time goes to
the wake log. In the block runs on the extracted cells and the model (`signoff
sim signoff/radiant-quartz.toml wake model` at tt and ss_hot, 2026-12-26), every
model parameter moved by less than 0.7% (the QUAL
threshold at tt, 27.90 to 28.09 mV), except the slicer offset, which sits near
zero and moved by 0.11 mV at tt (a 0.1 ns run reads -0.178 mV, between the old
-0.134 and the new -0.244 mV). The wake time moved from 0.6195 to 0.6198 ms at
tt and from 0.6561 to 0.6560 ms at ss_hot, and the model's Rneg error stayed
5.640%. The wake bench took 60 s at tt and 61 s at ss_hot against 138 and
169 s, and the model bench 26 s against 91 s at tt.

**The ripple figure is mostly the step's own jitter.** On the extracted leaves
and wiring (`signoff sim signoff/radiant-quartz.toml ripple`, 2026-12-26), the
ripple run now ends at 14.7 us, two cycles after its 200, which saved 9% (127 against 140 CPU
seconds at tt, period 0.438 ns both, and 0.802 against 0.801 ns at ss_cold). No
other setting stays within 2% of today's figure, because at the 0.25 ns step
cap most of the period modulation is numerical: at tt a 0.1 ns cap reads
0.280 ns, `trtol=1` at a 1 or 2 ns cap 0.26 ns, and a 0.5 ns cap 1.27 ns. The
row is judged at the 0.25 ns cap, which overstates the modulation.

### CPU time of each bench

One `signoff sim` of each bench at one corner with `-j 1` on an otherwise idle
machine, on the extracted leaves and wiring (the model's benches also run the
model), timed with `/usr/bin/time` (user plus system, 2026-12-26; commit 243b1c5
for the benches above osc in the table, e5df63a for the rest). Each time
includes signoff's own netlisting of the cells.

| Bench | Corner | Runs | CPU time |
|---|---|---|---|
| rneg | tt | nominal and 20 mismatch samples | 36.5 s |
| gsup | tt | one | 6.7 s |
| stab | tt | one | 11.3 s |
| startup | tt | one | 11.8 s |
| ipd | ff_hot | one | 30.7 s |
| slicer | tt | one | 28.7 s |
| edge_timer | tt | one | 18.8 s |
| hand | tt | block runs and the analysis | 11.9 s |
| logic | none | Icarus and Verilator benches | 20.7 s |
| flow | none | figures of the flow that the build ran | 1.6 s |
| osc | tt | one | 599.0 s |
| slicer_match | tt | 20 mismatch samples | 261.3 s (13.1 s a sample) |
| ripple | tt | one | 139.4 s |
| wake | tt | block runs and the model | 65.1 s |
| model | tt | block runs and the model | 26.1 s |
| macro gsup and rneg | tt | one each | 14.0 s |

slicer_match misses its budget of 12 s a sample by about 1 s. Only osc (10 CPU
minutes), slicer_match's 20 samples (4.4), ripple (2.3) and wake (1.1) take
more than a minute a corner. Every osc run in CI
ends within a third of its 40-minute time-out, since the whole macro's rows took
12.6 minutes of wall time in the clean-clone run below.

### The clean-clone run

A clean clone of commit e5df63a, run as `.ci/run` with an empty HOME and
nothing else running on 8 cores, took 17 min 33 s of wall time and 112.1 CPU
minutes (6,602 s user and 125 s system, `/usr/bin/time -v` around the script),
and every configuration ended SIGNOFF PASS. The whole macro's rows took 758 s of
that wall time. The clean-clone run before it, at commit 34da4f2, took 16 min
6 s and 104 CPU minutes and failed stop_forces_low at ss_cold (drawn macro). At
commit 8b57ae4 a clean clone had taken 70 min 12 s and 486 CPU minutes, so the
run now costs less than a quarter of that. A 2-core machine has 240 CPU minutes
in CI's 120 minutes, so the run fits there with about half of them to spare. A last clean
clone at commit 9bcd083, which changes only documents and the osc deck's title
line, took 16 min 29 s and 106.0 CPU minutes the same way and gave the same
figures.
