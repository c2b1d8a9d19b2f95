# radiant-quartz

radiant-quartz is a 16 MHz Pierce crystal-oscillator hard macro for a
microcontroller on SKY130. It shares the MCU's 1.8 V logic rail (1.62 to
1.98 V, -40 to 85 C), powers down on one pin, and releases its clock only after
a qualified wake-up. A self-biased NMOS amplifier with a cascoded PMOS load
drives the crystal, a start-up boost adds transconductance during wake-up, an
AC-coupled slicer squares the XIN sine, and a qualifier releases CLK_OUT
without a glitch after 1024 clean edges. Every figure is untrimmed.

```
 VDD ----+---------------+---------------+-------------+
         |               |               |             |
 IREF -> xo_bias --VBP--> xo_amp       xo_boost     xo_slicer --SCLK, QUAL--+
         |  VBPC, VBN     M1, M2/M3, Rf  k copies    starved push-pull      |
 XIN  o--+---------------+---------------+-------------+                    |
 XOUT o------------------+---------------+             xo_caps (MIM)        |
         PD_A, BOOST <------------------------------- xo_qual <-------------+
 PD   o-------------------------------------------------> |
 CLK_OUT o <------------------------------ clock gate ----+
 READY   o <----------------------------------------------+
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the MCU's logic |
| IREF | input | 5 uA reference current sunk by the macro |
| PD | input | power-down, active high, 1.8 V CMOS; must be high while VDD ramps |
| XIN, XOUT | analog | crystal pins (amplifier gate and drain) |
| CLK_OUT | output | qualified 16 MHz clock, low while not qualified |
| READY | output | high while CLK_OUT is released |

## Operation

While PD is high the bias mirrors are cut, XIN and XOUT sit at VSS, the slicer
holds SCLK and QUAL low and the qualifier is held in reset. When PD falls, the
amplifier self-biases through its feedback resistor with the boost on. The
slicer's swing qualifier raises QUAL once the XIN swing passes 20 to 40 mV, and
the qualifier counts SCLK edges only while QUAL stays high. At 1024 edges the
boost turns off, and 32 edges later CLK_OUT and READY are released through a
kit clock-gate cell. When PD rises again, PD is sampled on SCLK's falling edge
so that the last CLK_OUT pulse is whole, and then the analog powers down.

## Layout

The core (bias, amplifier and boost) is drawn by `layout/xo_core.tcl` from the
kit's device generators and measures 197.5 x 176.0 um (34,760 um2). The PMOS
mirror is one common-centroid array in its own n-well, the NMOS bias mirror a
second one in a p-tap ring, and the VBN filter resistor lies under the filter's
own MIM, whose bottom plate is VSS. Ports are on metal3 at the top edge, with
VDD as a metal4 strap at the top and VSS as a metal3 strap at the bottom. Every
bench simulates the extracted core (capacitance only), with the core-to-pad
wiring kept as an estimate in `spice/xo_wires.spice`. The load capacitors and
the slicer are still schematics.

![xo_core layout](doc/xo_core_layout.png)

## Results

All figures come from one `make test` run (`signoff run signoff/radiant-quartz.toml`)
on 2026-12-25. They are schematic figures, with junction areas and estimated wire
loads. The core is not drawn yet, so no figure is extracted. Worst is the worst
corner or mismatch sample.

| Row | Limit | Worst | Range over corners | Where |
|---|---|---|---|---|
| Negative resistance at 16 MHz | >= 300 ohm | 456 ohm | 456 to 596 ohm | ss_hot |
| Negative resistance, 20 mismatch samples a corner | >= 300 ohm | 449 ohm | 449 to 606 ohm | ss_hot, sample 12 |
| Supply to bias current at 1 MHz | <= 10 uA/V | 6.53 uA/V | 5.07 to 6.53 uA/V | ss_cold |
| Period modulation, 60 mV ripple | <= 1.5 ns (stretch 0.5 ns) | 0.623 ns | 0.447 to 0.623 ns | ff_hot |
| CLK_OUT duty cycle | 45 to 55% | 49.27% | 49.27 to 49.70% | ss_cold |
| Power-down current, logic included | <= 1 uA | 0.118 uA | | ff_hot only |
| Running supply current | <= 600 uA | 306.5 uA | | tt only |
| Whole macro releases CLK_OUT | 1 | 1 | 1 at every corner | |
| Self-bias start-up | <= 100 us | 19.1 us | 12.8 to 19.1 us | |
| Ringing 1 us after a kick | <= 0.1 | 8.7e-5 | 4.2e-5 to 8.7e-5 | |
| QUAL threshold (own row) | 20 to 40 mV | | 23.5 to 34.4 mV | |
| QUAL drop after the swing stops (own row) | <= 2 us | 0.79 us | 0.39 to 0.79 us | |
| Logic reset test and bench | 0 unknown, 0 failed | 0, 0 | | Icarus, RTL and gate level |

The wake-up row and the model's agreement wait for the real-number model, and
the three flow rows wait for the OpenROAD flow script. They stand in
`signoff/pending` with every other part that is not built yet. The stretch row
on period modulation is missed at three corners (0.447 to 0.623 ns against
0.5 ns).

In the osc bench the qualifier's registers run in Icarus through ngspice's
d_cosim, because the whole macro with the gate-level qualifier took 47 CPU
minutes at tt. The clock gate and the drivers of BOOST, PD_A and READY stay kit cells,
and the ipd bench runs the logic as transistors. The design notes give the
times.

## Use

You need the tools of the image: ngspice, xschem, Magic, Netgen, KLayout, Yosys
(with `read_slang`), Icarus Verilog, Verilator, Python 3 with pytest, the sky130A
PDK under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a last
line of SIGNOFF PASS from `signoff` means signed off. SIGNOFF OPEN means that
every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make osc` | whole macro from power-down release at tt (the main job) |
| `make rneg CORNER=ss TEMP=85` | negative resistance between XIN and XOUT at one corner |
| `make psr CORNER=ff TEMP=85` | CLK_OUT period under 60 mV of 1 MHz supply ripple at one corner |
| `make layout` | draws the core with Magic into `build/layout/xo_core.gds` |
| `make lvs` | matches the extracted core against its schematic with Netgen |
| `make pex` | writes the extracted core, parallel fingers merged, to `build/pex/xo_core.spice` |
| `make model-test` | Icarus reset test, self-checking bench and Verilator lint of the qualifier |
| `make qual-tran CORNER=tt TEMP=27` | the gate-level qualifier alone as transistors, 68 us (about 20 CPU minutes) |
| `make test` | builds everything, runs the project's tests, then `signoff run` on `signoff/xo_core.toml` and `signoff/radiant-quartz.toml` |

`make wake` and `make flow` are not built yet and stop with a message that
points to `signoff/pending`.

The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C), ss_cold (ss,
1.62 V, -40 C), ff_hot (ff, 1.98 V, 85 C) and fs_hot (fs, 1.62 V, 85 C). `make
rneg` and the other single-bench targets take `CORNER=fs TEMP=85` for fs_hot.
The range crossings outside these corners run by hand with
`signoff sim benches/crossings.toml BENCH --corner NAME`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: xo_bias, xo_amp, xo_boost, xo_caps, xo_slicer |
| spice/ | hand-written levels above the leaves: xo_core, the core-to-pad wiring and the top, radiant_quartz |
| layout/ | the Magic script that draws xo_core |
| rtl/ | the qualifier, xo_qual, in SystemVerilog |
| benches/ | ngspice testbenches, with board parts in benches/lib |
| scripts/ | synthesis script, the qualifier's netlist writer, the finger merger for the extracted core and the layout picture |
| tests/ | logic testbenches, the tests of the project's own scripts, and planted faults in tests/faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
