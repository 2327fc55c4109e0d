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
| End of ramp to IF common mode within 10 mV (ns) | 348 | 420 | 327 | 291 | 344 |

These are run 13's figures (extracted core).

The wake-up is timed from a bias_en edge with the supply up and the LO on, in
the mode_change bench under the controller (extracted core). The IP wakes in
FM, and each time runs from bias_en to the end of the first 10 ns window after
which the gain stays within 0.5 dB of its settled value. SHM follows
BIAS_WAIT and the 250 ns overlap. The times assume 1 nF DC blocks into 50 ohm,
which the buffers charge at wake-up, so a larger block wakes more slowly.

| Wake-up from bias_en, LO on | typical | slow_cold | slow_hot | Limit |
|---|---|---|---|---|
| FM gain within 0.5 dB (ns) | 353 | 368 | 336 | at most 500 |
| SHM gain within 0.5 dB (ns) | 710 | 710 | 710 | at most 1000 |

These are run 13's figures (extracted core). The FM gain before the first SHM
entry lies within 0.15 dB of its settled value at the three corners.

After a mode change the new mode's gain is within 0.5 dB of its steady value
from 5 ns after the old path's enable falls (mode_change bench). A short SHM
request during its own overlap is withdrawn cleanly: shm_en falls and fm_en
stays.

## Using the IP

Drive lo with -3 dBm from 50 ohm (-6 to 0 dBm held) and rf from 50 ohm. Feed ibias with 50 uA
from a PMOS mirror at vdd; the pin sits about 0.5 V above vss. With bias_en
low the pin sinks no current (at most 0.1 uA), so the source's output rises to
vdd. Load each IF
output with 50 ohm through a DC block of at least 1 nF. The IF outputs sit at
the buffer trip point (0.47 to 0.51 V) and the IP's own loop holds them there
with the LO on or off.

## LO range

The LO may drift from -6 to 0 dBm. Over that range the stack keeps its
headroom and the gain rows hold at every corner in run 13, with the reference
current at the ends named below. A PMOS limiter on the LO-Q lines (wells on
vdd) holds the top-gate peak, and the LO-I balun is set low enough that x/y
holds at 0 dBm. The crossings of supply, temperature and passives still miss
the window (signoff/pending, crossings_lo_window).

| Figure, run 13 | LO power | Reference | Worst | Limit |
|---|---|---|---|---|
| Top-gate peak | 0 dBm | 45 and 55 uA | 1.489 V (slow_cold) | at most 1.5 V |
| Lowest x/y | 0 dBm | 45 and 55 uA | 0.163 V (slow_cold) | at least 0.15 V |
| vdd - vg2 | 0 dBm | 45 and 55 uA | 0.156 V (slow_cold) | at least 0.15 V |
| Lowest x/y | -6 dBm | 50 uA | 0.297 V (slow_cold) | at least 0.15 V |
| vdd - vg2 | -6 dBm | 50 uA | 0.172 V (slow_cold) | at least 0.15 V |

| Gain, transistors, run 13 | -6 dBm | -3 dBm | 0 dBm |
|---|---|---|---|
| SHM, typical (dB) | -2.00 | 0.62 | 2.36 |
| SHM, slow_hot (dB) | -4.46 | -1.83 | -0.11 |
| FM, typical (dB) | 6.95 | 8.43 | 8.87 |
| FM, slow_hot (dB) | 6.15 | 7.41 | 7.39 |

The SHM gain still rises about 0.8 dB per dB of LO near -3 dBm, because the
swings are limited only softly. The model's curve against LO power (Model
sweep, `make model-sweep`) was made on release 1.0 and not rerun.

## Port match

The conversion runs read the large-signal reflection at each port from its
voltage and its 50 ohm source. A series LC ahead of the RF balun (0.323 nH,
265 fF) matches the RF port in both bands.

| Return loss, run 13 | Worst | Corner | Limit |
|---|---|---|---|
| rf, SHM, 24.1 GHz | 14.1 dB | slow_hot | at least 10 dB, met |
| rf, FM, 12.1 GHz | 12.6 dB | slow_hot | at least 10 dB, met |
| lo, SHM, 12 GHz | 5.1 dB (9.6 dB at best) | slow_hot | at least 10 dB, missed |
| lo, FM, 12 GHz | 6.9 dB (14.6 dB at best) | slow_hot | at least 10 dB, missed |

The LO port's load therefore changes with the mode, which a buffer that drives
lo must tolerate until the LO-Q arm gets its phase section.

## Standby

With bias_en low every block is off and no node floats: vg1 and vg2 are
pulled to vss, the buffers and the amplifier are off and the reference path
is open.

| Current with bias_en low, LO on, run 13 | Worst | Corner | Limit |
|---|---|---|---|
| into vdd | 2.45 uA | fast_hot | at most 50 uA |
| into ibias | 0.095 uA | fast_hot | at most 1 uA |
| into the pair's vdd | 4.82 uA | fast_hot | at most 100 uA |

## Results

Each row of the specification is given at every corner, with the view that
made it. "extracted core" means that the drawn core is simulated from its
Magic extraction (capacitance only) and every other block from its
transistor schematic, with the balun and LO hybrid as lumped models.
"model" is the Python model of the next section, whose parameters come from
block runs at the same corner. The noise figure is an estimate from .noise at
frozen LO phases, because ngspice has no periodic noise analysis.

<!-- results: generated by doc/results.py; do not edit by hand -->

Every figure below comes from run 13 (signoff run signoff/figduo.toml on commit d297d99). A dash marks a corner at which the row is not run.

| Row | Limit | View | typical | slow_cold | slow_hot | fast_cold | fast_hot | Status |
|---|---|---|---|---|---|---|---|---|
| Subharmonic conversion gain at typical, LO 12 GHz at -3 dBm, RF 24.1 GHz | at least -8 dB | extracted core | 0.621 | - | - | - | - | met |
| Fundamental conversion gain at typical, LO 12 GHz at -3 dBm, RF 12.1 GHz | at least -4 dB | extracted core | 8.43 | - | - | - | - | met |
| Subharmonic conversion gain, RF 24.1 GHz, IF 100 MHz into 50 ohm per side | at least -8 dB | extracted core | 0.621 | -1.11 | -1.83 | 0.521 | -0.849 | met |
| Fundamental conversion gain, RF 12.1 GHz, IF 100 MHz into 50 ohm per side | at least -4 dB | extracted core | 8.43 | 6.62 | 7.41 | 7.18 | 7.61 | met |
| Subharmonic gain spread, highest minus lowest of the gains shown per corner | at most 4 dB, stretch at most 2.5 dB | extracted core | 0.621 | -1.11 | -1.83 | 0.521 | -0.849 | met at 2.45 dB, stretch met |
| 2LO (24 GHz) power delivered to the 50 ohm RF source, subharmonic mode, worst of 20 mismatch samples | at most -38 dBm | extracted core | -54.3 | - | - | - | - | met |
| Subharmonic IIP3, two tones 10 MHz apart, from the model | at least -5 dBm | model | - | -0.0445 | 3.29 | - | - | met |
| Phase margin of the IF buffer loop, loaded by the core and 50 ohm | at least 50 deg | extracted core | 128.2 | 131.9 | 122.5 | 117.5 | 128.7 | met |
| Phase margin of the active load common-mode loop | at least 50 deg | extracted core | 69.1 | 72.1 | 73.5 | 68.2 | 71.6 | met |
| Supply ramp end to IF output common mode within 10 mV of its final value | at most 1000 ns | extracted core | 348.0 | 420.0 | 326.9 | 291.2 | 344.1 | met |
| Supply power in either mode with the LO on, buffers and bias included | at most 15 mW | extracted core | 6.46 | - | - | - | - | met |
| Magnitude of model minus transistor subharmonic gain at the same corner | at most 1 dB | model against extracted core | 0.042 | 0.0741 | 0.0812 | 0.0296 | 0.0377 | met |
| Subharmonic DSB noise figure, an estimate from .noise at frozen LO phases, carried by the model | at most 20 dB | model | 18.8 | 18.1 | 21.4 | 16.9 | 20.5 | missed (stretch) |
| Mismatches between the controller RTL and its reference model | at most 0 | RTL (Icarus) | 0 | - | - | - | - | met |
| Unknown output bits after reset | at most 0 | RTL (Icarus) | 0 | - | - | - | - | met |
| Worst setup slack of the routed controller, slow and fast corners, 5% derate | at least 0 ns | routed (OpenROAD) | 18.8 | - | - | - | - | met |
| Worst hold slack of the routed controller, slow and fast corners, 5% derate | at least 0 ns | routed (OpenROAD) | 0.108 | - | - | - | - | met |
| Detailed routing violations of the controller | at most 0 | routed (OpenROAD) | 0 | - | - | - | - | met |
| Subharmonic gain in the 10 ns window from 5 ns after fm_en falls, against its steady gain at the end of the SHM dwell, controller in the loop | at most 0.5 dB | extracted core | 0.00689 | 0.00299 | 0.0148 | - | - | met |
| Fundamental gain in the 10 ns window from 5 ns after shm_en falls, against its steady gain at the end of the run, controller in the loop | at most 0.5 dB | extracted core | 0.0251 | 0.00221 | 6.75e-05 | - | - | met |
| bias_en rise to the end of the first 10 ns window after which every window reads the FM gain within 0.5 dB of the FM gain settled at the end of the run, supply up and LO on, controller in the loop | at most 500 ns | extracted core | 353.0 | 368.0 | 336.0 | - | - | met |
| bias_en rise to the end of the first 10 ns window after fm_en falls from which every window reads the SHM gain within 0.5 dB of its steady gain, controller in the loop | at most 1000 ns | extracted core | 709.9 | 709.9 | 709.9 | - | - | met |
| FM gain in the last 10 ns window before the controller raises shm_en after power-up, against the FM gain settled at the end of the run | at most 0.5 dB | extracted core | 0.153 | 0.0325 | 0.0693 | - | - | met |
| Current into the ibias pin with bias_en low and the LO on, either mode's pins, fed from a PMOS mirror at vdd | at most 1 uA | extracted core | 0.000938 | 1.08e-06 | 0.00536 | 0.000119 | 0.0952 | met |
| I/Q pair, subharmonic mode: phase of Q against I plus 90 deg, differential IF at 100 MHz | at least -5 deg, at most 5 deg | I/Q pair, extracted cores | 0.525 | 0.321 | 0.12 | 0.487 | 0.608 | met |
| I/Q pair, fundamental mode: phase of Q against I plus 90 deg | at least -5 deg, at most 5 deg | I/Q pair, extracted cores | 0.133 | 1.51 | 1.87 | 0.141 | -0.269 | met |
| I/Q pair, subharmonic mode: IF amplitude of Q against I | at least -1 dB, at most 1 dB | I/Q pair, extracted cores | 0.0607 | 0.623 | 0.565 | -0.369 | -0.346 | met |
| I/Q pair, fundamental mode: IF amplitude of Q against I | at least -1 dB, at most 1 dB | I/Q pair, extracted cores | -0.0235 | -0.17 | -0.184 | 0.246 | 0.203 | met |
| I/Q pair, power into the pair's vdd pin, subharmonic mode, LO on | at most 30 mW | I/Q pair, extracted cores | 14.6 | - | - | - | - | met |
| I/Q pair, current into the vdd pin with bias_en low and the LO on; twice the single mixer's 50 uA row | at most 100 uA | I/Q pair, extracted cores | 0.0565 | 0.00151 | 0.457 | 0.0111 | 4.82 | met |
| IF buffer output minus input DC, subharmonic mode, LO on; the feedback resistors carry no DC | at most 100 mV | extracted core | 3.53 | 1.86 | 2.64 | 2.21 | 3.15 | met |
| IF buffer output minus input DC, fundamental mode, LO on | at most 100 mV | extracted core | 2.81 | 1.08 | 1.49 | 1.43 | 2.38 | met |
| Subharmonic gain change between the last two 10 ns windows of the conversion run | at most 0.1 dB | extracted core | 0.00101 | 3.33e-05 | 0.00738 | 0.000343 | 0.00184 | met |
| Fundamental gain change between the last two 10 ns windows of the conversion run | at most 0.1 dB | extracted core | 0.00224 | 0.00497 | 0.0111 | 0.000681 | 0.00235 | met |
| IF buffer output minus input DC with the LO off, worst of 10 mismatch samples | at most 100 mV | extracted core | 14.3 | - | - | - | - | met |
| LO (12 GHz) power in the worse 50 ohm IF load, subharmonic mode | at most -40 dBm | extracted core | -79.3 | -81.2 | -81.4 | -77.0 | -78.3 | met |
| 2LO (24 GHz) power in the worse 50 ohm IF load, subharmonic mode | at most -40 dBm | extracted core | -56.4 | -58.1 | -59.9 | -55.1 | -58.0 | met |
| LO (12 GHz) power in the worse 50 ohm IF load, fundamental mode | at most -40 dBm | extracted core | -78.3 | -80.7 | -80.9 | -76.1 | -77.2 | met |
| 2LO (24 GHz) power in the worse 50 ohm IF load, fundamental mode | at most -40 dBm | extracted core | -58.9 | -63.0 | -64.7 | -54.2 | -56.3 | met |
| Return loss at the rf port at the 24.1 GHz carrier, subharmonic mode, from the port voltage and current with the LO on | at least 10 dB | extracted core | 16.5 | 15.0 | 14.1 | 18.2 | 17.0 | met |
| Return loss at the lo port at 12 GHz, subharmonic mode, -3 dBm of LO | at least 10 dB | extracted core | 6.42 | 5.23 | 5.15 | 9.27 | 9.58 | missed |
| Return loss at the rf port at the 12.1 GHz carrier, fundamental mode | at least 10 dB | extracted core | 17.7 | 13.8 | 12.6 | 22.0 | 19.8 | met |
| Return loss at the lo port at 12 GHz, fundamental mode | at least 10 dB | extracted core | 9.02 | 6.95 | 6.9 | 14.3 | 14.6 | missed |
| Current into the IP's vdd pin with bias_en low and the LO on, either mode's pins | at most 50 uA | extracted core | 0.047 | 0.00265 | 0.235 | -0.0218 | 2.45 | met |
| vdd minus vg2, subharmonic mode, at the low, nominal and high reference current | at least 0.15 V | extracted core | 0.321 | 0.156 | 0.162 | 0.477 | 0.488 | met |
| Lowest inter-quad node voltage over the last nanosecond of a settled run, subharmonic mode, at each reference current | at least 0.15 V | extracted core | 0.259 | 0.247 | 0.272 | 0.252 | 0.261 | met |
| Highest top-quad gate voltage, vg2 plus the LO-Q swing, at each reference current | at most 1.5 V | extracted core | 1.34 | 1.35 | 1.33 | 1.35 | 1.31 | met |
| RF balun insertion loss at 11 GHz into the quad stand-in | at most 2 dB | lumped balun, quad stand-in | 1.39 | 1.36 | 1.36 | 1.45 | 1.45 | met |
| RF balun insertion loss at 12.1 GHz | at most 2 dB | lumped balun, quad stand-in | 1.3 | 1.3 | 1.3 | 1.31 | 1.31 | met |
| RF balun insertion loss at 24.1 GHz | at most 2 dB | lumped balun, quad stand-in | 1.51 | 1.65 | 1.65 | 1.42 | 1.42 | met |
| RF balun insertion loss at 25 GHz | at most 2 dB | lumped balun, quad stand-in | 1.59 | 1.76 | 1.76 | 1.47 | 1.47 | met |
| Lowest winding Q of the RF balun at 11, 17 and 25 GHz, each winding with every coupling removed | at least 10 | lumped balun | 10.0 | 10.0 | 10.0 | 10.0 | 10.0 | met |
| Highest winding Q of the RF balun at 11, 17 and 25 GHz | at most 10.9 | lumped balun | 10.9 | 10.9 | 10.9 | 10.9 | 10.9 | met |
| Lowest winding Q of the RF quadrature hybrid at 12.1 and 24.1 GHz, each winding with every coupling removed | at least 10 | lumped RF quadrature hybrid | 10.2 | 10.2 | 10.2 | 10.2 | 10.2 | met |
| Highest winding Q of the RF quadrature hybrid at 12.1 and 24.1 GHz | at most 10.9 | lumped RF quadrature hybrid | 10.4 | 10.4 | 10.4 | 10.4 | 10.4 | met |
| Lowest winding Q of the LO hybrid at 12 GHz, each winding with every coupling removed | at least 10 | lumped LO hybrid | 10.0 | 10.0 | 10.0 | 10.0 | 10.0 | met |
| Highest winding Q of the LO hybrid at 12 GHz | at most 10.9 | lumped LO hybrid | 10.0 | 10.0 | 10.0 | 10.0 | 10.0 | met |
| Peak differential LO-I swing at the bottom-quad gates | at least 0.6 V | extracted core | 0.657 | 0.659 | 0.657 | 0.626 | 0.618 | met |
| Peak differential LO-Q swing at the top-quad gates | at least 0.6 V | extracted core | 0.935 | 0.833 | 0.803 | 1.02 | 0.955 | met |
| Largest miss of the model's frozen points (static plus displacement current) against the pin currents of the settled LO-only run, over the largest pin current | at most 5 % | model | 2.98 | 3.81 | 3.37 | 3.46 | 3.43 | met |
| 2LO at the RF port, median worst of 20 mismatch samples predicted by the model from the bottom quad's sensitivities and the kit's mismatch parameters | at most -38 dBm | model | -55.8 | - | - | - | - | met |
| Largest difference of merged fingers (one device with m=N) from N single fingers: drain current, and gate and drain admittances at 12 and 24 GHz | at most 1 % | extracted core | 1.63e-09 | 2.77e-09 | 1.99e-09 | 1.15e-09 | 1.02e-09 | met |
| Highest top-quad gate voltage with 0 dBm of LO, at the low and high reference current | at most 1.5 V | extracted core | 1.47 | 1.49 | 1.46 | 1.46 | 1.41 | met |
| Lowest inter-quad node voltage with 0 dBm of LO, settled run, at the low and high reference current | at least 0.15 V | extracted core | 0.175 | 0.163 | 0.198 | 0.165 | 0.191 | met |
| vdd minus vg2 with 0 dBm of LO, at the low and high reference current | at least 0.15 V | extracted core | 0.321 | 0.156 | 0.162 | 0.477 | 0.488 | met |
| Lowest inter-quad node voltage with -6 dBm of LO, settled run, nominal reference current | at least 0.15 V | extracted core | 0.31 | 0.297 | 0.317 | 0.306 | 0.312 | met |
| vdd minus vg2 with -6 dBm of LO, nominal reference current | at least 0.15 V | extracted core | 0.339 | 0.172 | 0.179 | 0.494 | 0.509 | met |
| Subharmonic conversion gain with -6 dBm of LO | at least -8 dB | extracted core | -2 | - | -4.46 | - | - | met |
| Subharmonic conversion gain with 0 dBm of LO | at least -8 dB | extracted core | 2.36 | - | -0.109 | - | - | met |
| Fundamental conversion gain with -6 dBm of LO | at least -4 dB | extracted core | 6.95 | - | 6.15 | - | - | met |
| Fundamental conversion gain with 0 dBm of LO | at least -4 dB | extracted core | 8.87 | - | 7.39 | - | - | met |
| Change of the LO-Q swing between cap wcs and bcs with the corner's own devices, in percent of the larger, -3 dBm | at most 10 % | extracted core | 19.0 | 22.0 | 20.2 | 18.9 | 16.9 | missed |

<!-- end of results -->

In run 13 every binding row is met at every corner. The SHM gain spreads by
2.45 dB over the five corners, which meets the 2.5 dB stretch. The noise
figure estimate misses its 20 dB stretch at slow_hot (21.4 dB) and fast_hot
(20.5 dB). Three project rows of the LO window are missed and listed in
signoff/pending: the LO-Q change between the cap corners and the LO port's
return loss in each mode. The design notes record the attempts (sections
"Noise figure estimate" and "LO window").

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
difference. It also prints the model's LO and 2LO at the IF loads and at the
RF port. These start from the settled LO-only transistor run, so they
re-derive that run's feedthrough (the steady state re-derived) and are no
prediction of it; the transistor figures printed beside them agree with them
for that reason alone. The model predicts the 2LO at the RF port under
mismatch from its own sensitivities (bottom_mismatch block run) and the kit's
mismatch parameters, and the row lo2_at_rf_predicted holds the predicted worst
of 20 samples at -38 dBm at typical.

Model figures of run 13 (model bench at every corner, extracted core):

| Figure (SHM unless named) | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| SHM gain, model (dB) | 0.67 | -1.02 | -1.74 | 0.56 | -0.80 |
| SHM gain, transistors (dB) | 0.63 | -1.10 | -1.82 | 0.53 | -0.84 |
| Model minus transistors (dB) | +0.042 | +0.074 | +0.081 | +0.030 | +0.038 |
| FM gain, model (dB) | 8.42 | 6.63 | 7.42 | 7.16 | 7.60 |
| IF bandwidth, model (MHz) | 329 | 308 | 274 | 422 | 345 |
| IIP3, model (dBm) | 1.64 | -0.04 | 3.29 | 1.22 | 1.37 |
| NF estimate, model (dB) | 18.77 | 18.09 | 21.40 | 16.93 | 20.51 |
| Steady-state miss (%) | 2.98 | 3.81 | 3.37 | 3.46 | 3.43 |
| 2LO at the RF port under mismatch, predicted median / worst of 20 (dBm) | -65.5 / -55.8 | -64.4 / -54.6 | -67.7 / -58.0 | -64.3 / -54.4 | -68.5 / -58.8 |
| 2LO at the RF port, steady state re-derived (dBm) | -70.8 | -70.5 | -71.7 | -70.7 | -72.0 |

The transistor samples of lo2_leak at typical in the same run read a worst of
-54.26 dBm (row lo2_at_rf). Model check against the transistors compares the
prediction with the 20 samples of its own lo2_leak run: on commit 3f5f767
(0.85 nH LO-I halves and a 72 um bottom mirror, before the last two trims) the
model read a median of -65.78 and a worst of -56.01 dBm against -63.56 and
-54.53 dBm, within 3 dB on both.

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

Channel figures of the I/Q pair from run 13 (signoff run signoff/figduo.toml on commit d297d99) (I/Q pair, extracted cores), as its conversion benches print them:

| Corner | SHM gain I / Q (dB) | FM gain I / Q (dB) | LO-I / LO-Q swing, SHM (V) | Supply, SHM (mW) |
|---|---|---|---|---|
| typical | -2.37 / -2.31 | 5.34 / 5.32 | 0.830 / 0.890 | 14.6 |
| slow_cold | -4.34 / -3.71 | 3.36 / 3.19 | 0.790 / 0.769 | 8.4 |
| slow_hot | -5.26 / -4.70 | 4.11 / 3.93 | 0.786 / 0.771 | 9.8 |
| fast_cold | -2.21 / -2.57 | 4.26 / 4.51 | 0.844 / 1.045 | 18.6 |
| fast_hot | -3.87 / -4.21 | 4.53 / 4.73 | 0.832 / 1.052 | 18.1 |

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
