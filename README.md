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

## Results

RESULTS_TABLE

## Use

You need the tools of the image: ngspice, xschem, Yosys (with `read_slang`),
Icarus Verilog, Verilator, Python 3 with pytest, the sky130A PDK under
`PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a last
line of SIGNOFF PASS from `signoff` means signed off. SIGNOFF OPEN means that
every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make osc` | whole macro from power-down release at tt (the main job) |
| `make rneg CORNER=ss TEMP=85` | negative resistance between XIN and XOUT at one corner |
| `make psr CORNER=ff TEMP=85` | CLK_OUT period under 60 mV of 1 MHz supply ripple at one corner |
| `make model-test` | Icarus reset test, self-checking bench and Verilator lint of the qualifier |
| `make test` | builds everything, runs the project's tests, then `signoff run signoff/radiant-quartz.toml` |

The corners are tt (27 C), ss 85 C, ss -40 C and ff 85 C. The slow corners run
at 1.62 V and the fast one at 1.98 V.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: xo_bias, xo_amp, xo_boost, xo_caps, xo_slicer |
| spice/ | hand-written levels above the leaves: xo_core and the top, radiant_quartz |
| rtl/ | the qualifier, xo_qual, in SystemVerilog |
| benches/ | ngspice testbenches, with board parts in benches/lib |
| scripts/ | synthesis script and the netlist writer for the qualifier |
| tests/ | logic testbenches and the tests of the project's own scripts |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
