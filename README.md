# radiant-quartz

radiant-quartz is a 16 MHz Pierce crystal-oscillator hard macro for a
microcontroller on SKY130. It shares the MCU's 1.8 V logic rail (1.62 to
1.98 V, -40 to 85 C), powers down on one pin, and releases its clock only after
a qualified wake-up. A self-biased NMOS amplifier with a cascoded PMOS load
drives the crystal, a start-up boost adds transconductance during wake-up, an
AC-coupled slicer squares the XIN sine, and a qualifier releases CLK_OUT
without a glitch after 1024 clean edges. Every figure is untrimmed.

```
 radiant_quartz (drawn, 390 x 382 um) ------------------------------------------------+
 | xo_analog (drawn)                                                                   |
 |  VDD --+---------------+---------------+--------------+                             |
 |        |               |               |              |                             |
 |  IREF -> xo_bias --VBP--> xo_amp       xo_boost      xo_slicer --SCLK, QUAL--+      |
 |        |  VBPC, VBN     M1, M2/M3, Rf  k copies     starved push-pull        |      |
 |  XIN o-+---------------+---------------+--------------+          |           |      |
 |  XOUT o----------------+---------------+   xo_caps (MIM)    xo_edge_timer --STOP--+ |
 |        [ xo_core, drawn ]                  [drawn]  [drawn]     [drawn]       |   | |
 |        PD_A, BOOST <---------------------------------------- xo_qual <-------+---+ |
 |                                                              (routed by the flow)   |
 |  PD o------------------------------------------------------------> |                |
 |  CLK_OUT o <-------------------------------------- clock gate -----+                |
 |  READY o <---------------------------------------------------------+                |
 +-------------------------------------------------------------------------------------+
```

## Pins

| Pin | LEF direction and use | Edge, layer, shape (um) | Description |
|---|---|---|---|
| VDD | INOUT, POWER | top, metal4, 20 x 2 | 1.62 to 1.98 V, shared with the MCU's logic |
| VSS | INOUT, GROUND | bottom, metal3, 20 x 2 | ground |
| IREF | INPUT, ANALOG | bottom, metal2, 0.5 x 2 | 5 uA reference current sunk by the macro |
| PD | INPUT, SIGNAL | bottom, metal2, 0.3 x 2 | power-down, active high, 1.8 V CMOS; must be high while VDD ramps |
| XIN | INOUT, ANALOG | left, metal2, 2 x 2.5 | crystal pin, amplifier gate |
| XOUT | INOUT, ANALOG | left, metal2, 2 x 3 | crystal pin, amplifier drain |
| CLK_OUT | OUTPUT, SIGNAL | bottom, metal2, 0.3 x 2 | qualified 16 MHz clock, low while not qualified |
| READY | OUTPUT, SIGNAL | right, metal2, 2 x 0.3 | high while CLK_OUT is released |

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

The whole macro is drawn and measures 390 x 382 um (0.149 mm2). Every analog
leaf is drawn by its own Magic script from the kit's device generators: the core
(`layout/xo_core.tcl`, 197.5 x 176.0 um), the load capacitors
(`layout/xo_caps.tcl`, 135.84 x 136.4 um), the slicer (`layout/xo_slicer.tcl`,
214.0 x 160.0 um) and the missing-edge timer (`layout/xo_edge_timer.tcl`,
52.9 x 54.2 um). `layout/xo_analog.tcl` joins them with explicit straps into
the analog part, and `layout/radiant_quartz.tcl` places that part and the
qualifier as the OpenROAD flow routed it, inside a VSS ring on metal3 and a VDD
ring on metal4, and writes the GDS and the LEF (`build/layout/radiant_quartz.lef`).
Every script sources the drawing procedures of `layout/paint.tcl`. Each pin of the
LEF is a shape 2 um deep on the boundary, as wide as its strap, with its direction
and use, and every other shape of every metal layer is an obstruction.

XIN and XOUT leave on the left (pad) edge on metal2, crossing the rings under
VSS metal only. IREF, PD and CLK_OUT leave on the bottom edge and READY on the
right edge, all on metal2. VDD is a metal4 pin at the top and VSS a metal3 pin
at the bottom. VBP runs between VDD guard lines over a VDD plate. Every bench
simulates the extracted leaves, the core's and the slicer's fingers merged, and
takes the drawn wiring between the leaves from an extraction of the analog
part's straps (`build/pex/xo_analog_wires.spice`).

![radiant_quartz layout](doc/radiant_quartz_layout.png)

## Behavioural view

`model/radiant_quartz.sv` is a SystemVerilog module `radiant_quartz` with the
macro's ports, for MCU simulations. It wraps the real-number model of the
crystal, the amplifier and the slicer, the missing-edge timer's model and the
qualifier's RTL. Its figures at tt come from the wake bench's block runs, through
`model/radiant_quartz_tt.svh`, which `make view-params` writes from a wake run
(`make wake` first). Put `model/` on the include path and compile the kit's
cell models beside it, as `make view-check` does. The supplies, IREF and the
crystal pins are not modelled, and the crystal is taken as present.

Drive PD high at power-up and give it its first edge after time zero, as the
MCU's reset does: a PD held high only by a declaration leaves the qualifier's
flops unknown. A `+name=value` plusarg of the model's figures overrides the
view's own. `make model-test` checks the view at its pins: READY within the
model's wake time after PD falls, a 16 MHz CLK_OUT while READY is high, and a
whole last pulse when PD rises.

## Results

All figures come from one clean-clone `.ci/run` of 2026-12-26 at commit e5df63a
on 8 cores with nothing else running, which took 17 min 33 s of wall time and
112 CPU minutes (user plus system). It ran `signoff run` on every configuration
in `signoff/`, and each ended SIGNOFF PASS. Every analog leaf is simulated from
its extracted layout, the core's and the slicer's fingers merged, with the drawn
wiring between the leaves, and the kit cells of the clock gate, the buffers and
the qualifier from their extracted layouts. Worst is the worst corner or
mismatch sample over tt, ss_hot, ss_cold, ff_hot and fs_hot. The datasheet
(`doc/datasheet.md`) gives every row with its least and greatest figure, and the
curves.

| Row | Limit | Worst | Range | Where | From |
|---|---|---|---|---|---|
| Negative resistance at 16 MHz | >= 300 ohm | 424.4 ohm | 424.4 to 544.4 ohm | ss_hot | extracted leaves and wiring |
| Negative resistance, 20 mismatch samples a corner | >= 300 ohm | 424.5 ohm | 424.5 to 570.1 ohm | ss_hot, sample 18 | extracted leaves and wiring |
| Negative resistance of the whole extracted analog part, boost low | >= 300 ohm | 424.5 ohm | 424.5 to 544.5 ohm | ss_hot | extracted analog part |
| Supply to bias current at 1 MHz | <= 10 uA/V | 7.904 uA/V | 6.717 to 7.904 uA/V | ss_cold | extracted leaves and wiring |
| Supply to bias current at 1 MHz, whole extracted analog part | <= 10 uA/V | 8.173 uA/V | 6.995 to 8.173 uA/V | ss_cold | extracted analog part |
| Period modulation, 60 mV ripple | <= 1.5 ns (stretch 0.5 ns) | 0.718 ns | 0.486 to 0.718 ns | ss_cold | extracted leaves and wiring |
| CLK_OUT duty cycle, first 16 and about 100 later released cycles | 45 to 55% | 48.24% | 48.24 to 49.94% | ss_hot | extracted leaves and wiring |
| Power-down current, logic included | <= 1 uA | 0.07061 uA | 0.07061 to 0.07061 uA | ff_hot | extracted leaves and cells |
| Running supply current | <= 600 uA | 324.2 uA | 324.2 to 324.2 uA | tt | extracted leaves and wiring |
| Wake-up from 1 uV to CLK_OUT | <= 1.5 ms (stretch 0.8 ms) | 0.6561 ms | 0.6145 to 0.6561 ms | ss_hot | model |
| Model Rneg against the transistors | <= 15% | 5.64% | 5.64 to 5.64% | tt | model |
| Whole macro releases CLK_OUT after the amplifier's own growth | 1 | 1 | 1 to 1 | every corner | extracted leaves and wiring |
| Self-bias start-up | <= 100 us | 20.05 us | 13.60 to 20.05 us | ss_hot | extracted leaves and wiring |
| Ringing 1 us after a kick | <= 0.1 | 0.01835 | 3.48e-05 to 0.01835 | fs_hot | extracted leaves and wiring |
| QUAL threshold, 20 samples a corner (own row) | 20 to 40 mV | 36.42 mV | 24.09 to 36.42 mV | ss_hot, sample 8 | extracted slicer |
| QUAL drop after the swing stops, 20 samples a corner (own row) | <= 2 us | 1.152 us | 0.4276 to 1.152 us | ss_hot, sample 20 | extracted slicer |
| SCLK duty at 60 mV, 20 samples a corner (own row) | 45 to 55% | 54.40% | 47.78 to 54.40% | ss_cold, sample 3 | extracted slicer |
| SCLK duty at 0.5 V (own row) | 45 to 55% | 48.2% | 48.2 to 50.35% | fs_hot | extracted slicer |
| SCLK duty at 50 mV (own row) | 45 to 55% | 52.50% | 49.38 to 52.50% | ss_cold | extracted slicer |
| Missing-edge timer time-out (own row) | 0.25 to 1 us | 0.8185 us | 0.4332 to 0.8185 us | ss_hot | extracted timer |
| Hand analysis over ngspice, Rneg without and with boost (own rows) | 0.8 to 1.25 | 1.16 | 1.025 to 1.16 | ff_hot | hand analysis |
| Drawn slicer alone: QUAL threshold, 20 samples at tt | 20 to 40 mV | 32.60 mV | 25.94 to 32.60 mV | tt, sample 8 | extracted slicer |
| Drawn timer alone: time-out | 0.25 to 1 us | 0.8185 us | 0.4332 to 0.8185 us | ss_hot | extracted timer |
| Drawn load capacitors alone: each pin at 16 MHz | 12.5 to 17 pF | 16.58 pF | 13.12 to 16.58 pF | ss_hot | extracted capacitors |

Every drawn cell (the four leaves, the analog part and the macro) has zero DRC
errors in Magic and in the kit's KLayout deck, Netgen matches each against its
netlist, the macro against the flow's routed netlist, and the macro's LEF passes
signoff's check, in the same run. The stretch row on period modulation is
missed (0.718 ns at ss_cold is the worst), and the wake-up stretch row is met at
every corner. Five planted faults are caught in the same run: a filter bypass
switch gated from the wrong net fails gsup, the load mirror M2 drawn with half
its units fails rneg and moves the model's gm, a cascode gate shifted by one
finger fails the core's LVS, a release compared at the wrong count fails the
logic bench, and the timer's VBP strap moved onto the VDD guard fails the
macro's LVS. `signoff/pending` holds the nominal duty's 49 to 51% aim, which
is missed (48.05 to 51.16% on the duty_clk bench), a QUAL glitch at the end of
the slicer's power-up blanking at ss_cold, which fails no row, and the modes
and the amplitude loop, which are not built yet.

In the osc bench the qualifier's registers run in Icarus through ngspice's
d_cosim, because the whole macro with the gate-level qualifier took 47 CPU
minutes at tt. The clock gate, the CLK_OUT driver and the drivers of BOOST,
PD_A and READY stay kit cells, and the ipd bench runs the logic as transistors.
The crystal is precharged so that QUAL rises as self-bias settles, and the run
stops 7.5 us after READY. It takes 10 CPU minutes at tt on one idle core. The
design notes give the times of every bench, the range crossings, the hand
analysis and the model's block figures.

## Use

You need the tools of the image: ngspice, xschem, Magic, Netgen, KLayout, Yosys
(with `read_slang`), Icarus Verilog, Verilator, the OpenROAD flow in `FLOW_HOME`, Python 3 with pytest, matplotlib and numpy, the sky130A
PDK under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a last
line of SIGNOFF PASS from `signoff` means signed off. SIGNOFF OPEN means that
every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make osc` | whole macro from power-down release to READY and 7.5 us after, at tt (the main job, 10 CPU minutes on one idle core in the run of 2026-12-26 in the design notes; it says where its log grows) |
| `make rneg CORNER=ss TEMP=85` | negative resistance between XIN and XOUT at one corner |
| `make psr CORNER=ff TEMP=85` | CLK_OUT period under 60 mV of 1 MHz supply ripple at one corner |
| `make wake` | power-down release to CLK_OUT on the real-number model, block runs at the corner first (tt unless CORNER and TEMP say otherwise) |
| `make hand CORNER=ss TEMP=85` | the hand analysis beside ngspice at one corner |
| `make layout` | draws every leaf, the analog part and the macro with Magic into `build/layout/`, with the macro's LEF |
| `make lvs` | matches every drawn cell and the macro against its netlist with Netgen, writing `build/extracted/` |
| `make pex` | the extracted netlists, the core's and the slicer's fingers merged, and the drawn wiring between the leaves, in `build/pex/` |
| `make layout-picture` | redraws `doc/radiant_quartz_layout.png` |
| `make duty-clk CORNER=tt TEMP=27` | CLK_OUT duty from 76 to 480 mV of XIN swing through the slicer, the clock gate and the driver |
| `make view-params RUN=...` | regenerates the behavioural view's figures from a wake run at tt |
| `make model-test` | Icarus reset test, the self-checking logic benches on the stand-in and on the model, Verilator lint of the qualifier, and the model's own check in Icarus and as a Verilator build |
| `make flow` | the stock OpenROAD flow on the qualifier, sky130hd, slow and fast corners with a 5% derate |
| `make edge-timer CORNER=tt TEMP=27` | the missing-edge timer alone at one corner |
| `make loss CORNER=tt TEMP=27` | whole macro released, then the crystal opened in a low and in a high SCLK phase (about 16 CPU minutes each) |
| `make qual-tran CORNER=tt TEMP=27` | the gate-level qualifier alone as transistors, 68 us (about 20 CPU minutes) |
| `make datasheet RUN=build/signoff/radiant-quartz` | the datasheet's tables and curves from a `signoff run` output folder |
| `make test` | builds everything, runs the project's tests, then `signoff run` on every configuration in `signoff/` |

The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C), ss_cold (ss,
1.62 V, -40 C), ff_hot (ff, 1.98 V, 85 C) and fs_hot (fs, 1.62 V, 85 C). `make
rneg` and the other single-bench targets take `CORNER=fs TEMP=85` for fs_hot.
The range crossings outside these corners run by hand with
`signoff sim benches/crossings.toml BENCH --corner NAME`, and on the whole
extracted analog part with `signoff sim benches/macro_crossings.toml gsup rneg
--corner NAME`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: xo_bias, xo_amp, xo_boost, xo_caps, xo_slicer, xo_edge_timer |
| spice/ | hand-written levels above the leaves: xo_core, the analog part xo_analog and the top, radiant_quartz |
| layout/ | the Magic scripts of the four leaves, the analog part and the macro, and the drawing procedures that they share (paint.tcl) |
| rtl/ | the qualifier, xo_qual, in SystemVerilog |
| model/ | the real-number model of the crystal, slicer and timer, its wake bench, the block runs that give its figures, and the macro's pin-compatible view `radiant_quartz.sv` with its figures at tt |
| flow/ | the OpenROAD flow script, configuration and constraints for the qualifier |
| benches/ | ngspice testbenches, with board parts in benches/lib |
| scripts/ | synthesis script, the qualifier's netlist writer, the finger merger, the wiring extraction and its subcircuit writer, the view's figure writer, the hand analysis, the noise estimate, the datasheet generator and the layout picture |
| tests/ | logic testbenches, the model check, the tests of the project's own scripts, and planted faults in tests/faults |
| signoff/ | sign-off configurations (the whole macro's models, the drawn core, each drawn leaf and the drawn macro), the locked limits and the pending list |
| doc/ | the datasheet, design review table and design notes |
