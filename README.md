# FIGDUO

FIGDUO is a dual-band down-conversion mixer for IHP SG13G2. One 12 GHz LO at
-3 dBm drives one core, which mixes RF near 24 GHz as a subharmonic mixer or
RF near 12 GHz as a fundamental mixer, into a 100 MHz IF. It runs from a
1.2 V rail (1.08-1.32 V) from -40 to 105 C.

The core is a stacked-LO Gilbert mixer. A lumped transformer balun feeds RF
into the sources of a bottom NMOS quad driven by LO-I, and a top quad driven
by LO-Q multiplies again, so the product carries 2LO. In the fundamental mode
a common-gate pair bypasses the top quad and the top gate bias falls to 0 V.
A PMOS load under common-mode feedback and an inverter transimpedance buffer
on each side drive the 50 ohm IF loads.

```
            LO 12 GHz
               |
        figduo_lohybrid ---- LO-I ----+     LO-Q --------+
               |                       |                  |
  RF --- figduo_rfbalun --- rfp/rfn -> bottom quad -> x/y -> top quad --+-> figduo_tia -> if_p
                                                      |                 |   figduo_tia -> if_n
                                    common-gate pair -+  PMOS load -----+
                                    (fm_en)              figduo_cmfb (cms -> vcm)

  ibias -> figduo_bias -> vg1, vg2, ibcm      shm_en, fm_en -> figduo_mode -> va, vb
```

## Deliverables and ports

The IP is three blocks. Each table gives the ports in the netlist's (or the
module's) order.

| Block | Source |
|---|---|
| figduo, the mixer | circuit/figduo.spice with its leaf blocks, xschem symbol circuit/figduo.sym |
| figduo_iq, the I/Q pair | circuit/figduo_iq.spice |
| figduo_ctrl, the controller | logic/figduo_ctrl.sv |

figduo:

| Pin | Port | Direction | Function |
|---|---|---|---|
| 1, 2 | vdd, vss | supply | 1.2 V rail (1.08 to 1.32 V) and ground |
| 3 | rf | input | RF from a 50 ohm source |
| 4 | lo | input | 12 GHz LO from a 50 ohm source, -3 dBm |
| 5, 6 | if_p, if_n | output | IF, 50 ohm per side through a DC block |
| 7 | ibias | input | 50 uA bias current into the IP (45 to 55 uA accepted) |
| 8 | bias_en | input | 1: bias on; 0: every block off |
| 9 | shm_en | input | 1: subharmonic path on |
| 10 | fm_en | input | 1: fundamental path on |

figduo_iq:

| Pin | Port | Direction | Function |
|---|---|---|---|
| 1, 2 | vdd, vss | supply | both channels |
| 3, 4 | rf, lo | input | shared RF and LO (0 dBm), 50 ohm each |
| 5, 6 | ifi_p, ifi_n | output | I channel IF |
| 7, 8 | ifq_p, ifq_n | output | Q channel IF |
| 9, 10 | ibias_i, ibias_q | input | 50 uA into each channel |
| 11 to 13 | bias_en, shm_en, fm_en | input | as in figduo |

figduo_ctrl:

| Order | Port | Direction | Function |
|---|---|---|---|
| 1, 2 | clk, rst_n | input | 40 MHz clock, active-low reset |
| 3 | en | input | 1: the IP is on |
| 4 | mode_fm | input | 1: fundamental mode, 0: subharmonic mode |
| 5 to 7 | bias_en, shm_en, fm_en | output | to the mixer's enables of the same names |

Wire each controller output to the mixer's (or the pair's) enable of the same
name. The controller makes its mode changes make-before-break. doc/datasheet.md
gives the sequence and its timing, the route loads and passive values that
every figure assumes, and the pin table of the drawn core.

## Design

doc/architecture.md describes the blocks and the choices behind them, and
doc/budget.md the sizing and the gain split by corner and block. The core is
drawn in Magic by layout/figduo_core.tcl (doc/core_layout.png). The gain is
held flat over the corners by three things: a buffer whose current is held by
a shared header instead of following the supply, a feedback resistor of rsil
and rhigh that leans against the core over temperature and process, and a
bottom-quad bias and LO hybrid that move less over the corners.

figduo_iq (circuit/figduo_iq.spice) is the I/Q pair: two channels of the same
core on one RF port and one LO port at 0 dBm. Both cores share LO-I and LO-Q,
so a coupled-line quadrature hybrid at the RF (figduo_rfquad) gives the
quadrature, and Q lags I by 90 deg at the IF in both modes. The datasheet
gives its ports and figures.

model/figduo_model.py is a linear periodically time-varying model of the
mixer, linearised about the periodic steady state of a settled LO-only run
and characterised from block runs at each corner. It carries
the IIP3, IF bandwidth, feedthrough and noise figure estimate, and is held
against the extracted transistors on the subharmonic gain. The controller
goes through the kit's stock OpenROAD flow (flow/run_flow.sh).

## Results

doc/datasheet.md gives every row at every corner with its view, the enable
sequence, the LO range, the port match, the standby currents and the model's
curves. The figures below come from run 13, which was `make signoff` (a
`signoff run` of each configuration in signoff/) on commit d297d99. Its
verdicts were SIGNOFF OPEN for signoff/figduo.toml, with the three rows of
signoff/pending as the only failures, and SIGNOFF PASS for
signoff/figduo_core.toml.

Each figure names its view. "extracted" is the Magic extraction of the drawn
core (capacitance only, identical parallel fingers merged) with every other
block on kit transistors from its schematic and the balun, LO hybrid and
other passives as lumped models. "model" is model/figduo_model.py, whose
parameters come from block runs at the same corner. signoff's own table
labels a row "schematic" whenever its netlist holds a block that is not
extracted, which is true of every whole-circuit bench here, so the view is
given here instead.

| Row | Limit | Worst | Corner | View | Status |
|---|---|---|---|---|---|
| Subharmonic gain, 24.1 GHz | at least -8 dB | -1.83 dB | slow_hot | extracted | met |
| Fundamental gain, 12.1 GHz | at least -4 dB | 6.62 dB | slow_cold | extracted | met |
| Subharmonic gain spread | at most 4 dB (2.5 dB stretch) | 2.45 dB | all | extracted | met, stretch met |
| 2LO at the RF port, 20 mismatch samples | at most -38 dBm | -54.26 dBm | typical | extracted | met |
| Subharmonic IIP3, two tones 10 MHz apart | at least -5 dBm | -0.04 dBm | slow_cold | model | met |
| IF buffer loop phase margin | at least 50 deg | 117.5 deg | fast_cold | extracted | met |
| Common-mode loop phase margin | at least 50 deg | 68.2 deg | fast_cold | extracted | met |
| Start-up, 100 ns supply ramp to IF common mode within 10 mV, SHM, LO off | at most 1000 ns | 420 ns | slow_cold | extracted | met |
| Supply power | at most 15 mW | 6.46 mW | typical | extracted | met |
| Model against transistors, subharmonic gain | at most 1 dB | 0.081 dB | slow_hot | model against extracted | met |
| Subharmonic DSB noise figure (estimate from .noise at frozen LO phases) | at most 20 dB (stretch) | 21.4 dB | slow_hot | model | stretch missed at slow_hot and fast_hot |
| Controller bench mismatches and unknowns after reset | 0 | 0 | | RTL (Icarus) | met |
| Controller setup and hold slack, slow and fast, 5% derate | at least 0 ns | 18.8 and 0.108 ns | | routed (OpenROAD) | met |
| Controller routing violations | 0 | 0 | | routed (OpenROAD) | met |

Every project row of run 13 is met but three: the LO-Q change between the cap
corners (22.0 % at slow_cold against 10 %) and the LO port's return loss in
SHM (5.1 dB at slow_hot) and FM (6.9 dB at slow_hot) against 10 dB. Among the
rows added in this release, the LO window holds from -6 to 0 dBm at every
corner (top-gate peak 1.489 V, x/y 0.163 V at 0 dBm), the RF port returns at
least 12.6 dB in both modes, the wake-up takes at most 368 ns in FM and
710 ns in SHM, the ibias pin sinks at most 0.095 uA in standby, and the
model's predicted 2LO at the RF port (worst of 20 at typical, -55.78 dBm)
holds its row.

The drawn core alone (`signoff run signoff/figduo_core.toml`) is DRC clean,
matches its schematic in LVS, and holds its own bench rows at every corner.
Four planted faults are caught: a power-down pull-up on the wrong node
(standby_current), two crossed drains in the drawing script (LVS), the vg1
divider's resistors swapped (the model's IIP3 at the slow corners) and the
controller's SHM overlap rounded down (logic bench). Every row not met and
every part not built yet is listed in signoff/pending with its reason, and
doc/notes.md holds the design failures and the attempts.

## Set-up

On a machine with the tools listed under Running, two commands cover the
usual work from a fresh clone:

```
bash .ci/run
make pytest
```

The first is the whole check, as CI runs it. It installs the Debian tools
and Python packages that are missing, builds the layout, runs the tests and
`signoff run` on each configuration in signoff/, and prints signoff/pending
and its own wall and CPU time (Run time, below). The second installs numpy, scipy and pytest where they are
missing and runs the measurement and model tests alone, in under a minute.

## Running

You need ngspice 45 with its XSPICE code models and Icarus support, Magic
and Netgen with the IHP SG13G2 kit under $PDK_ROOT, xschem (for the symbol's
test), Icarus Verilog, Yosys,
OpenROAD with the OpenROAD flow scripts ($FLOW_HOME), Python 3 with numpy and
scipy (matplotlib for the datasheet figures), a Python with the klayout module
($PYTHON_EXE, for the layout build), and `signoff`, the project's sign-off
command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed
off.

| Command | What it does |
|---|---|
| `make sim` | runs both conversion benches at typical and prints their figures |
| `make iq` | runs both conversion benches of the I/Q pair at typical and prints their figures |
| `make iq-mode-change CORNER=slow_cold` | runs the I/Q pair's mode change under the controller at one corner (outside CI, about 20 min, results in doc/notes.md) |
| `make pytest` | installs numpy, scipy and pytest where they are missing and runs the measurement and model tests |
| `make test` | runs the measurement tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make layout` | draws the core in Magic into build/layout/figduo_core.gds |
| `make plot` | remakes doc/core_layout.png from that GDS |
| `make pins` | rewrites the drawn core's pin table (doc/core_pins.md) from that GDS |
| `make crossings` | runs the shortest bench of each block at the eight crossings of supply, temperature and passives, then conv_shm there and at the five corners, and prints the SHM gain spread over all of them (outside CI, results in doc/notes.md) |
| `make gm_map` | remakes the sizing tables in doc/gm_map |
| `make logic` | runs the controller's self-checking bench and reset test in Icarus |
| `make flow` | takes the controller through the stock OpenROAD flow and prints its slack and violations |
| `make model CORNER=slow_hot` | runs the model bench at one corner: block runs, model figures and the transistor reference |
| `make model-check` | compares the model's IIP3 and IF gain with two-tone and IF response runs on the transistors at typical, slow_cold and slow_hot, and its predicted 2LO at the RF port with lo2_leak's 20 mismatch samples at typical (outside CI, about 25 min, results in Model check against the transistors) |
| `make results RUN="..."` | rewrites the datasheet's results table from the last whole run's values.csv |
| `make model-sweep` | characterises the model over LO power and LO frequency at typical and slow_hot (outside CI, results in Model sweep) |
| `make datasheet-plots` | installs matplotlib where it is missing and redraws the datasheet figures from the conversion runs and the model runs (outside CI, captions in Datasheet figures) |
| `.ci/run` | installs what CI needs, calls `make test` and prints the run's wall and CPU time |

## Run time

Run 13 (`make signoff`, both configurations one after the other) took
18 min 28 s of wall time on 8 cores and 132.7 CPU minutes (user plus system),
against 99.4 CPU minutes for run 10. The rows of the LO window added about
25 CPU minutes (design notes, CPU of the new rows), and the settled 2LO
leakage runs 30 ns a sample in place of 12 ns. The other additions were not
timed one by one. That is within the 150 CPU minutes of CI and above its
120-minute aim. `.ci/run` adds the layout build and the tests, and prints its
own wall and CPU time on every exit. The benches on the extracted core run on
a netlist whose identical parallel fingers are merged into m= devices (36
where Magic writes 138), which is the same circuit and halves their CPU time
(doc/notes.md, Merged extraction).

## Releases

Release 1.0 is commit 35c2394 of main. Run 10, `signoff run --release` of
signoff/figduo.toml and signoff/figduo_core.toml on that commit, ended
SIGNOFF PASS on both: every binding row of the specification held at every
corner on the extracted core, the model or the RTL, and every planted fault
was caught. Its stretch misses were the noise figure estimate (20.7 dB at
slow_hot against 20 dB) and the SHM gain spread (2.71 dB against 2.5 dB).

Release 1.1 is not cut. It needs every row of the LO window met, and three
are still missed (signoff/pending, with three attempts each in the design
notes): the LO-Q change between the cap corners and the LO port's return loss
in each mode. The crossings of the ranges also miss the LO window
(crossings_lo_window). The lag of LO-Q near 155 deg that x/y needs at 0 dBm
comes from a detuned LO-Q balun, which follows the coupler's capacitors and
reflects far from the LO-I balun. The next change is a phase section in the
LO-Q arm with both baluns centred (design review, LW-3).

Outside CI, `make model-check` reads the model's IIP3, IF response and
2LO prediction against transistor runs (Model check against the
transistors), and the noise figure is an estimate from .noise at frozen LO
phases, because ngspice has no periodic noise analysis.
