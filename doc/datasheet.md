# FIGDUO datasheet

FIGDUO is a dual-band down-conversion mixer IP for IHP SG13G2. One 12 GHz LO
at -3 dBm drives one stacked-LO Gilbert core. With its top quad switching on
LO-Q the core is a subharmonic mixer (SHM) for RF near 24.1 GHz. With the top
quad off and a common-gate pair in its place it is a fundamental mixer (FM)
for RF near 12.1 GHz. The 100 MHz IF is differential, and each side drives
50 ohm through an inverter transimpedance buffer. A small controller
(figduo_ctrl) sequences the bias and the mode changes from one clock.

```
             LO 12 GHz, -3 dBm
                  |
           figduo_lohybrid --- LO-I ---+           LO-Q --------+
                  |                    |                         |
 RF -- figduo_rfbalun -- rfp/rfn --> bottom quad --> x/y --> top quad --+--> figduo_tia --> if_p
                                                     |                  |    figduo_tia --> if_n
                                   common-gate pair -+    PMOS load ----+
                                                          figduo_cmfb
 ibias --> figduo_bias --> vg1, vg2       shm_en, fm_en --> figduo_mode --> va, vb
 en, mode_fm, clk, rst_n --> figduo_ctrl --> bias_en, shm_en, fm_en
```

## Deliverables

The IP is delivered as three blocks. Each netlist's port order is the order
of the tables below.

| Block | Source | View |
|---|---|---|
| figduo, the mixer | circuit/figduo.spice and the leaf blocks it instantiates (circuit/figduo_*.spice), xschem symbol circuit/figduo.sym | figduo_core drawn (layout/figduo_core.tcl), other blocks as transistor schematics, balun and LO hybrid as lumped models of passives that you draw |
| figduo_iq, the I/Q pair | circuit/figduo_iq.spice | two figduo channels on one RF and one LO port |
| figduo_ctrl, the controller | logic/figduo_ctrl.sv | synthesisable SystemVerilog, routed by the kit's stock OpenROAD flow (flow/run_flow.sh) |

### figduo

| Pin | Port | Direction | Level | Function |
|---|---|---|---|---|
| 1 | vdd | supply | 1.2 V (1.08 to 1.32 V) | one rail for the core, buffers and bias |
| 2 | vss | supply | 0 V | ground |
| 3 | rf | input | 50 ohm | RF, 24.1 GHz (SHM) or 12.1 GHz (FM) |
| 4 | lo | input | 50 ohm, -3 dBm | 12 GHz LO |
| 5 | if_p | output | 50 ohm through a DC block | IF, 100 MHz, positive side |
| 6 | if_n | output | 50 ohm through a DC block | IF, negative side |
| 7 | ibias | input | 50 uA into the IP, 45 to 55 uA accepted | reference for the replica bias |
| 8 | bias_en | input | CMOS | 1: bias on, 0: the whole IP off |
| 9 | shm_en | input | CMOS | 1: subharmonic path (va = vg2) |
| 10 | fm_en | input | CMOS | 1: fundamental path (vb = vdd) |

The symbol circuit/figduo.sym carries the same pins, and it includes
circuit/figduo.spice when xschem netlists it. A test netlists a schematic
that places it and compares the pin order with the netlist
(tests/test_symbol.py).

### figduo_iq

| Pin | Port | Direction | Level | Function |
|---|---|---|---|---|
| 1 | vdd | supply | 1.2 V | both channels |
| 2 | vss | supply | 0 V | ground |
| 3 | rf | input | 50 ohm | RF, shared |
| 4 | lo | input | 50 ohm, 0 dBm | 12 GHz LO, shared; each core sees the single mixer's -3 dBm |
| 5, 6 | ifi_p, ifi_n | output | 50 ohm each through a DC block | I channel IF |
| 7, 8 | ifq_p, ifq_n | output | 50 ohm each through a DC block | Q channel IF |
| 9, 10 | ibias_i, ibias_q | input | 50 uA into each pin | reference of each channel's bias |
| 11 | bias_en | input | CMOS | as in figduo |
| 12 | shm_en | input | CMOS | as in figduo |
| 13 | fm_en | input | CMOS | as in figduo |

### figduo_ctrl

| Order | Port | Direction | Function |
|---|---|---|---|
| 1 | clk | input | 40 MHz clock |
| 2 | rst_n | input | reset, active low, asserted asynchronously |
| 3 | en | input | 1: the IP is on |
| 4 | mode_fm | input | 1: fundamental mode, 0: subharmonic mode |
| 5 | bias_en | output | to the mixer's bias_en |
| 6 | shm_en | output | to the mixer's shm_en |
| 7 | fm_en | output | to the mixer's fm_en |

Wire each controller output to the mixer's enable of the same name, or to
the pair's, which takes one controller for both channels. The controller runs
from the same 1.2 V rail. The benches drive the enables through 50 ohm with
100 ps edges, which the controller's output cells meet. If you drive the
enables without the controller, keep bias_en low unless shm_en or fm_en is
high, and follow the controller's sequence below for every mode change.

### What the figures assume

Every figure of this datasheet is taken with the route loads and passive
values below. They are part of circuit/figduo.spice and of the lumped models,
and your layout must meet them.

| Net, each line | Route load | Route assumed |
|---|---|---|
| loip, loin, loqp, loqn | 7 fF | about 100 um of 2 um Metal5 from each LO balun to the core's pins at its centre line |
| rfp, rfn | 2.8 fF | about 40 um of 2 um Metal5 from the RF balun to the source tracks |
| outp, outn | 1.9 fF | about 30 um of 1 um Metal5 from the core's output tracks to the buffer inputs |
| if_p, if_n | 4.2 fF | about 60 um of 2 um Metal5 from each buffer output to its sense resistor and the IF pin |

The lumped passives are those of circuit/figduo_rfbalun.spice and
circuit/figduo_lohybrid.spice (circuit/figduo_lohybrid_iq.spice and
circuit/figduo_rfquad.spice for the pair). Every winding of the RF balun has a
Q of 10 to 10.9 over 11 to 25 GHz from a series and a parallel resistor,
every winding of the LO hybrid a Q of 10 at 12 GHz from a series resistor,
and every capacitor is the kit's cap_cmim.

| Passive | Element | Value |
|---|---|---|
| RF balun | series match, inductor and cap_cmim | 0.323 nH, 265 fF (13.24 um square), resonant at 17.2 GHz |
| RF balun | primary | 0.641 nH, 63 fF to vss at its input |
| RF balun | secondary halves, centre tap on vss | 0.691 nH each, coupling 0.90 to the primary and 0.744 between the halves |
| LO hybrid | branch-line coupler | 0.469 nH (35 ohm arms) and 0.663 nH (50 ohm arms), four 19.76 um cap_cmim, isolated port in 50 ohm of rppd |
| LO hybrid | LO-I balun | primary 0.355 nH with a 12.09 um cap_cmim, secondary halves 0.85 nH, coupling 0.617 and 0.844 |
| LO hybrid | LO-Q balun | primary 0.271 nH with an 8 um cap_cmim, secondary halves 1.4 nH, coupling 0.753 and 0.871 |
| LO hybrid | centre taps vg1 and va | two 36.5 um cap_cmim each (about 2 pF apiece) |
| LO-Q limiter | figduo_lolimit | four 24 um PMOS diodes at L 0.13 um, anti-parallel from each LO-Q line to va, n-wells on vdd |

The drawn core's pins, with their layer and position, are in the core pin
table (doc/core_pins.md, written by `make pins` from the GDS).

## Modes

| Mode | shm_en | fm_en | RF | LO | IF |
|---|---|---|---|---|---|
| Subharmonic | 1 | 0 | 2 x LO + IF (24.1 GHz) | 12 GHz | 100 MHz |
| Fundamental | 0 | 1 | LO + IF (12.1 GHz) | 12 GHz | 100 MHz |
| Mode change overlap | 1 | 1 | | | held for the overlap count only |
| Off | 0 | 0 | | | bias_en low, at most a few uA from vdd and no current into ibias |

## Enable sequence

en and mode_fm each pass through a synchroniser of two flops on clk (en_sync
and mode_sync in logic/figduo_ctrl.sv), and the sequencer acts on the second
flop at the next edge. A change of en or mode_fm therefore takes effect on the
third rising clk edge after it, when it meets the first flop's setup time: the
new mode's enable (or bias_en) moves on that edge, and the old mode's enable
follows after the overlap below. In the mode_change bench mode_fm rises at
765 ns and fm_en at 829 ns, on the third edge. Every output of the controller
is a flop, so the analog enables never glitch.

1. When en rises, bias_en and fm_en rise together. The IP starts in the
   fundamental mode, so the core always has a path for its current.
2. SHM is entered only after BIAS_WAIT cycles from bias_en, once the FM gain
   has come within 0.5 dB of its settled value at slow_cold.
3. To enter SHM (mode_fm low), shm_en rises first. fm_en falls SHM_OVERLAP
   cycles later, once va has charged through the mode switch.
4. To leave SHM (mode_fm high), fm_en rises first. shm_en falls FM_OVERLAP
   cycles later.
5. en low or rst_n low clears every output at once.

| Constant | Cycles | Time at 40 MHz | Covers (slow_cold, cap wcs) |
|---|---|---|---|
| BIAS_WAIT | 18 | 450 ns | the IF: FM gain within 0.5 dB 375 ns after bias_en, while the buffers charge their 1 nF DC blocks; vg1 settles in 259 ns (5.5 pF x 0.524 V / 45 uA = 64 ns of slewing, then five 39 ns time constants) |
| SHM_OVERLAP | 10 | 250 ns | va: 4.5 pF x 0.921 V / 100 uA = 41 ns of slewing, within 5 mV 204 ns after shm_en |
| FM_OVERLAP | 2 | 50 ns | vb: 0.47 ns edges, and the common-gate pair taking over the current |

The start-up time is measured on a supply ramp. The startup bench ramps vdd
from 0 V to the corner's supply in 100 ns with bias_en and shm_en tied high
(they rise with vdd), fm_en low and the LO off. It reports the time from the
end of the ramp until the IF output common mode, averaged over 1 ns, stays
within 10 mV of its final value. The buffer outputs charge their 1 nF DC
blocks into 50 ohm in that time.

| Start-up, SHM, LO off, supply ramp of 100 ns | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| End of ramp to IF common mode within 10 mV (ns) | 352 | 426 | 336 | 294 | 346 |

These are run 10's figures (extracted core).

The wake-up is timed from a bias_en edge with the supply up and the LO on, in
the mode_change bench under the controller (extracted core). The IP wakes in
FM, and each time runs from bias_en to the end of the first 10 ns window after
which the gain stays within 0.5 dB of its settled value. SHM follows
BIAS_WAIT and the 250 ns overlap. The times assume 1 nF DC blocks into 50 ohm,
which the buffers charge at wake-up, so a larger block wakes more slowly.

| Wake-up from bias_en, LO on | typical | slow_cold | slow_hot | Limit |
|---|---|---|---|---|
| FM gain within 0.5 dB (ns) | 374 | 375 | 348 | at most 500 |
| SHM gain within 0.5 dB (ns) | 710 | 710 | 710 | at most 1000 |

These are `signoff sim signoff/figduo.toml mode_change --corner
typical,slow_cold,slow_hot`, not yet a whole run.

After a mode change the new mode's gain is within 0.5 dB of its steady value
from 5 ns after the old path's enable falls (mode_change bench). A short SHM
request during its own overlap is withdrawn cleanly: shm_en falls and fm_en
stays.

## Using the IP

Drive lo with -3 dBm from 50 ohm and rf from 50 ohm. Feed ibias with 50 uA
from a PMOS mirror at vdd; the pin sits about 0.5 V above vss. With bias_en
low the pin sinks no current (at most 0.1 uA), so the source's output rises to
vdd. Load each IF
output with 50 ohm through a DC block of at least 1 nF. The IF outputs sit at
the buffer trip point (0.47 to 0.51 V) and the IP's own loop holds them there
with the LO on or off.

## Results

Each row of the specification is given at every corner, with the view that
made it. "extracted core" means that the drawn core is simulated from its
Magic extraction (capacitance only) and every other block from its
transistor schematic, with the balun and LO hybrid as lumped models.
"model" is the Python model of the next section, whose parameters come from
block runs at the same corner. The noise figure is an estimate from .noise at
frozen LO phases, because ngspice has no periodic noise analysis.

<!-- results: generated by doc/results.py; do not edit by hand -->

Every figure below comes from run 10, signoff run signoff/figduo.toml --release. A dash marks a corner at which the row is not run.

| Row | Limit | View | typical | slow_cold | slow_hot | fast_cold | fast_hot | Status |
|---|---|---|---|---|---|---|---|---|
| Subharmonic conversion gain at typical, LO 12 GHz at -3 dBm, RF 24.1 GHz | at least -8 dB | extracted core | 1.87 | - | - | - | - | met |
| Fundamental conversion gain at typical, LO 12 GHz at -3 dBm, RF 12.1 GHz | at least -4 dB | extracted core | 8.9 | - | - | - | - | met |
| Subharmonic conversion gain, RF 24.1 GHz, IF 100 MHz into 50 ohm per side | at least -8 dB | extracted core | 1.87 | 0.236 | -0.831 | 1.88 | 0.112 | met |
| Fundamental conversion gain, RF 12.1 GHz, IF 100 MHz into 50 ohm per side | at least -4 dB | extracted core | 8.9 | 6.87 | 7.48 | 8.13 | 8.09 | met |
| Subharmonic gain spread, highest minus lowest of the gains shown per corner | at most 4 dB, stretch at most 2.5 dB | extracted core | 1.87 | 0.236 | -0.831 | 1.88 | 0.112 | met at 2.71 dB, stretch missed |
| 2LO (24 GHz) power delivered to the 50 ohm RF source, subharmonic mode, worst of 20 mismatch samples | at most -38 dBm | extracted core | -58.9 | - | - | - | - | met |
| Subharmonic IIP3, two tones 10 MHz apart, from the model | at least -5 dBm | model | - | 2.07 | 3.62 | - | - | met |
| Phase margin of the IF buffer loop, loaded by the core and 50 ohm | at least 50 deg | extracted core | 131.4 | 136.1 | 123.9 | 119.7 | 128.5 | met |
| Phase margin of the active load common-mode loop | at least 50 deg | extracted core | 69.3 | 71.9 | 74.0 | 67.9 | 71.5 | met |
| Supply ramp end to IF output common mode within 10 mV of its final value | at most 1000 ns | extracted core | 351.9 | 426.2 | 336.1 | 293.8 | 346.3 | met |
| Supply power in either mode with the LO on, buffers and bias included | at most 15 mW | extracted core | 7.06 | - | - | - | - | met |
| Magnitude of model minus transistor subharmonic gain at the same corner | at most 1 dB | model against extracted core | 0.0535 | 0.0815 | 0.0891 | 0.0549 | 0.0664 | met |
| Subharmonic DSB noise figure, an estimate from .noise at frozen LO phases, carried by the model | at most 20 dB | model | 18.0 | 17.3 | 20.7 | 16.2 | 19.7 | missed (stretch) |
| Mismatches between the controller RTL and its reference model | at most 0 | RTL (Icarus) | 0 | - | - | - | - | met |
| Unknown output bits after reset | at most 0 | RTL (Icarus) | 0 | - | - | - | - | met |
| Worst setup slack of the routed controller, slow and fast corners, 5% derate | at least 0 ns | routed (OpenROAD) | 18.9 | - | - | - | - | met |
| Worst hold slack of the routed controller, slow and fast corners, 5% derate | at least 0 ns | routed (OpenROAD) | 0.104 | - | - | - | - | met |
| Detailed routing violations of the controller | at most 0 | routed (OpenROAD) | 0 | - | - | - | - | met |
| Subharmonic gain in the 10 ns window from 5 ns after fm_en falls, against its steady gain at the end of the SHM dwell, controller in the loop | at most 0.5 dB | extracted core | 0.0206 | 0.00509 | 0.0226 | - | - | met |
| Fundamental gain in the 10 ns window from 5 ns after shm_en falls, against its steady gain at the end of the run, controller in the loop | at most 0.5 dB | extracted core | 0.0242 | 0.0141 | 0.0259 | - | - | met |
| I/Q pair, subharmonic mode: phase of Q against I plus 90 deg, differential IF at 100 MHz | at least -5 deg, at most 5 deg | I/Q pair, extracted cores | 0.0602 | -1.7 | -2.03 | 1.5 | 1.78 | met |
| I/Q pair, fundamental mode: phase of Q against I plus 90 deg | at least -5 deg, at most 5 deg | I/Q pair, extracted cores | 0.131 | 2.44 | 2.76 | -1.36 | -1.77 | met |
| I/Q pair, subharmonic mode: IF amplitude of Q against I | at least -1 dB, at most 1 dB | I/Q pair, extracted cores | -0.0814 | 0.204 | 0.188 | -0.327 | -0.291 | met |
| I/Q pair, fundamental mode: IF amplitude of Q against I | at least -1 dB, at most 1 dB | I/Q pair, extracted cores | -0.122 | -0.28 | -0.281 | 0.268 | 0.229 | met |
| I/Q pair, power into the pair's vdd pin, subharmonic mode, LO on | at most 30 mW | I/Q pair, extracted cores | 14.5 | - | - | - | - | met |
| I/Q pair, current into the vdd pin with bias_en low and the LO on; twice the single mixer's 50 uA row | at most 100 uA | I/Q pair, extracted cores | 0.0568 | 0.00151 | 0.459 | 0.0113 | 4.85 | met |
| IF buffer output minus input DC, subharmonic mode, LO on; the feedback resistors carry no DC | at most 100 mV | extracted core | 7.21 | 4.37 | 6.45 | 5.72 | 7.57 | met |
| IF buffer output minus input DC, fundamental mode, LO on | at most 100 mV | extracted core | 6.73 | 3.27 | 4.74 | 5.32 | 7.08 | met |
| Subharmonic gain change between the last two 10 ns windows of the conversion run | at most 0.1 dB | extracted core | 0.00274 | 0.00227 | 0.0123 | 0.000954 | 0.00362 | met |
| Fundamental gain change between the last two 10 ns windows of the conversion run | at most 0.1 dB | extracted core | 0.00173 | 0.00417 | 0.0127 | 0.000376 | 0.00239 | met |
| IF buffer output minus input DC with the LO off, worst of 10 mismatch samples | at most 100 mV | extracted core | 16.6 | - | - | - | - | met |
| LO (12 GHz) power in the worse 50 ohm IF load, subharmonic mode | at most -40 dBm | extracted core | -80.5 | -82.9 | -82.7 | -77.4 | -78.0 | met |
| 2LO (24 GHz) power in the worse 50 ohm IF load, subharmonic mode | at most -40 dBm | extracted core | -54.1 | -58.9 | -59.7 | -50.1 | -51.7 | met |
| LO (12 GHz) power in the worse 50 ohm IF load, fundamental mode | at most -40 dBm | extracted core | -78.7 | -81.7 | -82.0 | -75.8 | -76.6 | met |
| 2LO (24 GHz) power in the worse 50 ohm IF load, fundamental mode | at most -40 dBm | extracted core | -54.7 | -59.9 | -62.1 | -48.9 | -51.7 | met |
| Current into the IP's vdd pin with bias_en low and the LO on, either mode's pins | at most 50 uA | extracted core | 0.0279 | 0.000805 | 0.23 | 0.000506 | 2.43 | met |
| vdd minus vg2, subharmonic mode, at the low, nominal and high reference current | at least 0.15 V | extracted core | 0.324 | 0.16 | 0.165 | 0.48 | 0.49 | met |
| Lowest inter-quad node voltage over the last nanosecond of a settled run, subharmonic mode, at each reference current | at least 0.15 V | extracted core | 0.194 | 0.18 | 0.218 | 0.187 | 0.215 | met |
| Highest top-quad gate voltage, vg2 plus the LO-Q swing, at each reference current | at most 1.5 V | extracted core | 1.31 | 1.29 | 1.29 | 1.35 | 1.35 | met |
| RF balun insertion loss at 11 GHz into the quad stand-in | at most 2 dB | lumped balun, quad stand-in | 1.69 | 1.61 | 1.61 | 1.78 | 1.78 | met |
| RF balun insertion loss at 12.1 GHz | at most 2 dB | lumped balun, quad stand-in | 1.45 | 1.37 | 1.37 | 1.53 | 1.53 | met |
| RF balun insertion loss at 24.1 GHz | at most 2 dB | lumped balun, quad stand-in | 1.46 | 1.64 | 1.64 | 1.31 | 1.31 | met |
| RF balun insertion loss at 25 GHz | at most 2 dB | lumped balun, quad stand-in | 1.54 | 1.74 | 1.74 | 1.37 | 1.37 | met |
| Lowest winding Q of the RF balun at 11, 17 and 25 GHz, each winding with every coupling removed | at least 10 | lumped balun | 10.0 | 10.0 | 10.0 | 10.0 | 10.0 | met |
| Highest winding Q of the RF balun at 11, 17 and 25 GHz | at most 10.9 | lumped balun | 10.9 | 10.9 | 10.9 | 10.9 | 10.9 | met |
| Lowest winding Q of the RF quadrature hybrid at 12.1 and 24.1 GHz, each winding with every coupling removed | at least 10 | lumped RF quadrature hybrid | 10.2 | 10.2 | 10.2 | 10.2 | 10.2 | met |
| Highest winding Q of the RF quadrature hybrid at 12.1 and 24.1 GHz | at most 10.9 | lumped RF quadrature hybrid | 10.4 | 10.4 | 10.4 | 10.4 | 10.4 | met |
| Lowest winding Q of the LO hybrid at 12 GHz, each winding with every coupling removed | at least 10 | lumped LO hybrid | 10.0 | 10.0 | 10.0 | 10.0 | 10.0 | met |
| Highest winding Q of the LO hybrid at 12 GHz | at most 10.9 | lumped LO hybrid | 10.0 | 10.0 | 10.0 | 10.0 | 10.0 | met |
| Peak differential LO-I swing at the bottom-quad gates | at least 0.6 V | extracted core | 0.83 | 0.791 | 0.789 | 0.843 | 0.836 | met |
| Peak differential LO-Q swing at the top-quad gates | at least 0.6 V | extracted core | 0.875 | 0.744 | 0.733 | 1.04 | 1.03 | met |
| Largest miss of the model's frozen points (static plus displacement current) against the pin currents of the settled LO-only run, over the largest pin current | at most 5 % | model | 3.32 | 3.67 | 3.56 | 3.05 | 3.29 | met |
| Largest difference of merged fingers (one device with m=N) from N single fingers: drain current, and gate and drain admittances at 12 and 24 GHz | at most 1 % | extracted core | 1.63e-09 | 2.77e-09 | 1.99e-09 | 1.15e-09 | 1.02e-09 | met |

<!-- end of results -->

In run 10 every binding row is met, and two stretch rows are missed. The
subharmonic noise figure estimate (shm_nf_dsb, model) reads 20.7 dB at
slow_hot against 20 dB, and the subharmonic gain spreads by 2.71 dB over the
five corners (extracted core), which meets the 4 dB row and misses the 2.5 dB
stretch. The design notes record the attempts at both (FIGDUO design notes,
sections "Noise figure estimate" and "LO hybrid retuned").

## Model

model/figduo_model.py is a linear periodically time-varying model of the
mixer, linearised about its periodic steady state as a PSS precedes a PAC. Its
docstring gives every equation. The model bench (`python3 model/bench.py`,
run by `signoff run` at every corner) simulates the blocks at the corner,
with the drawn core extracted:

| Block run | Gives |
|---|---|
| steady state | every core pin voltage and current and the x/y voltages over the last LO period of a settled LO-only run of the whole mixer |
| frozen core | the core's static currents and admittance matrix at 32 phases of that period, every port held at its steady-state voltage |
| surroundings | everything outside the core seen from its pins: the current pushed into each pin per volt on each pin and per RF source volt, and the IF load and RF port voltages per pin volt |
| output noise | the IF noise from .noise at the 32 phases, x/y held at the steady state through 1 H |
| balun | open-circuit voltage and source impedance of the RF balun |
| core sweep | output against a DC differential drive of the quad sources at each phase, for the third-order terms |
| buffer sweep | output against a DC differential input current, with 50 ohm from each output to a source at the output's rest voltage |
| resistor noise | the thermal noise of rppd, rsil and rhigh against 4kTR at the corner |

A conversion matrix over seven LO harmonics closes the frozen core on its
surroundings. The model fails if its harmonics read Fourier orders that its
32 phases do not resolve. It prints how far its frozen points (static plus
displacement current) miss the steady-state pin currents, which the row
model_steady_state holds within 5 % of the largest pin current. The same
bench runs its own transistor conversion at the corner and prints the
difference, and it prints the model's LO and 2LO at the IF loads and at the
RF port beside the transistor figures of its own runs: the conversion
transient (the conv_shm deck) for the IF loads and the LO-only steady state
(the lo2_leak deck without mismatch) for the RF port.

Model figures of run 10 (model bench at every corner, extracted core):

| Figure (SHM unless named) | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| SHM gain, model (dB) | 1.93 | 0.33 | -0.74 | 1.94 | 0.18 |
| SHM gain, transistors (dB) | 1.88 | 0.24 | -0.82 | 1.88 | 0.11 |
| Model minus transistors (dB) | +0.053 | +0.082 | +0.089 | +0.055 | +0.066 |
| FM gain, model (dB) | 8.90 | 6.87 | 7.50 | 8.12 | 8.09 |
| IF bandwidth, model (MHz) | 312 | 290 | 258 | 411 | 345 |
| IIP3, model (dBm) | 2.74 | 2.07 | 3.62 | 3.14 | 5.69 |
| NF estimate, model (dB) | 17.99 | 17.30 | 20.72 | 16.17 | 19.71 |
| Steady-state miss (%) | 3.32 | 3.67 | 3.56 | 3.05 | 3.29 |
| LO at the IF, model / transistors (dBm) | -81.2 / -80.5 | -83.7 / -82.9 | -83.6 / -82.7 | -77.4 / -77.4 | -78.0 / -78.0 |
| 2LO at the IF, model / transistors (dBm) | -53.8 / -54.1 | -58.5 / -58.9 | -59.4 / -59.7 | -49.9 / -50.1 | -51.5 / -51.7 |
| LO at the RF port, model / transistors (dBm) | -88.8 / -87.7 | -89.0 / -87.8 | -88.6 / -87.7 | -88.8 / -87.9 | -88.3 / -87.7 |
| 2LO at the RF port, model / transistors (dBm) | -69.4 / -69.1 | -69.4 / -69.2 | -70.6 / -70.4 | -68.8 / -68.6 | -70.2 / -70.0 |

`make model-check` compares the model with transistor runs outside CI: a
two-tone transient for the IIP3 and conversion runs at three IF frequencies.
Model check against the transistors (doc/model_check.md) gives its tables.

The curves below were made by `make datasheet-plots` (model/plots.py), and
the sweep over LO power and frequency by `make model-sweep`
(doc/model_sweep.md). doc/figures/README.md lists the runs behind each
figure and the exact command.

![Conversion gain per corner in three views](figures/gain_corners.png)

Conversion gain at each corner on the schematic, with the core extracted,
and from the model.

![IF response](figures/if_response.png)

Model gain against IF frequency with the LO fixed at 12 GHz. The 3 dB
bandwidth is set by the buffer's input and its 2LO filter capacitor inside
its loop.

![Two tones and compression](figures/linearity.png)

Model two-tone test (10 MHz apart) and single-tone compression in SHM. Each
curve stops where the drive leaves the DC sweep that the model's polynomial
is fitted to.

![Noise figure estimate](figures/noise_figure.png)

SHM double-sideband noise figure per corner. This is an estimate from .noise
at frozen LO phases, because ngspice has no periodic noise analysis. The
20 dB stretch row is missed at slow_hot (doc/notes.md, Noise figure estimate).

## I/Q pair

figduo_iq puts two FIGDUO channels on one RF port and one LO port, for a
receiver that needs I and Q at the IF. Both cores hang on the same LO-I and
LO-Q, so the quadrature is made at the RF: a coupled-line quadrature hybrid
(figduo_rfquad) feeds channel I from its coupled port and channel Q from its
through port, each through its own RF balun. The LO hybrid (figduo_lohybrid_iq)
drives both cores' gates. Each channel keeps its own bias, mode switches,
buffers and common-mode loop, and the two channels share vg1 and va, the
centre taps of the LO baluns.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) | both channels |
| rf | input | 50 ohm | RF, 24.1 GHz (SHM) or 12.1 GHz (FM) |
| lo | input | 50 ohm, 0 dBm | 12 GHz LO; each core sees the single mixer's -3 dBm |
| ifi_p, ifi_n | output | 50 ohm each through a DC block | I channel IF |
| ifq_p, ifq_n | output | 50 ohm each through a DC block | Q channel IF |
| ibias_i, ibias_q | input | 50 uA into each pin | reference of each channel's bias |
| bias_en, shm_en, fm_en | input | CMOS | as in figduo, from one figduo_ctrl |

Q lags I by 90 deg at the IF in both modes, because both modes convert with
the RF above the LO. The image therefore leads, and you take the wanted
sideband by shifting I by -90 deg (or Q by +90 deg) and adding.
Drive lo with 0 dBm, and route the two RF outputs of the hybrid to the
baluns with lengths matched within 20 um beside the drawn trim: 100 um of
difference turns the SHM phase by 5.8 deg.

<!-- pair: generated by doc/results.py; do not edit by hand -->
<!-- end of pair -->

Each channel's gain is its IF power over the available power at the pair's
RF pin, so it carries the 3 dB of the division and about 1 dB of hybrid
loss.

The pair's rows hold the phase error within 5 deg and Q against I within
1 dB in each mode at every corner, its supply power at typical within twice
the single mixer's 15 mW, and its standby current within twice the single
mixer's 50 uA. They are in the results table above. An amplitude error of
1 dB with a phase error of 5 deg still rejects the image by about 23 dB. The
pair's mode change under the controller runs outside CI (`make
iq-mode-change`). At typical and slow_cold every step of either channel is at
most 0.057 dB, and vg1 and va hold within 1 mV between the mode changes
(doc/notes.md).

## Layout

The core is drawn in Magic from the kit's device generators
(layout/figduo_core.tcl, `make layout`) and takes 3529.5 um2. It is DRC clean
and matches its schematic in LVS (`signoff run signoff/figduo_core.toml`).
Everything outside the core is placed by you: the buffers, bias, mode
switches and controller are schematic or RTL views, and the balun and LO
hybrid are lumped models of passives that you draw.

![FIGDUO core layout](core_layout.png)

## Open items

signoff/pending lists every row that is not met and every part that is not
built, each with its reason. doc/notes.md records each design failure and
each attempt.
