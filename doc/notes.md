# FIGDUO design notes

Each design failure met so far, with its cause and fix. Figures come from the
schematic. Run 3 is the `signoff run signoff/figduo.toml` of the first cut;
the other figures come from `signoff sim` of one bench at the corner named.

## Common-mode amplifier out of range at slow_hot

The loads (64 um, L 0.5 um) needed vcm at 0.14 V at slow_hot to carry 1.25 mA
each, below the lowest output of figduo_cmfb. The loop railed and the outputs
fell. The loads were widened to 96 um, so vcm stays inside 0.25-0.85 V at
every corner.

## Conversion run not settled

With 1.35 pF on vcm the load gates slewed too slowly when the LO turned on.
The gain still moved by 1-1.9 dB between the last two 10 ns windows. The
compensation capacitor was cut to 0.34 pF, which keeps 72 deg of margin at
slow_cold. The change between windows fell to 0.006 dB at typical and is at
most 0.33 dB over the corners in run 3.

## Buffer loop gain read below unity

A single-ended injection at one buffer left the other buffer's feedback
through the core, and loop_tia read a loop gain under 1. The injections are
now antisymmetric at both buffers. The margin reads 106-135 deg in run 3.

## Lowest x/y node below 0.15 V

The inter-quad nodes fall to about 0.1 V at the peak quad current, which
leaves the bottom quad near the triode edge.

| Attempt | Change | Lowest x/y | Run |
|---|---|---|---|
| 1 | vg2 drop resistor from 2.03 to 2.74 kOhm (0.21 to 0.28 V) | 0.102 V at slow_cold, 0.114 V at typical | run 3 |
| 2 | top quad from 14 to 20 um (10 fingers), not kept | 0.103 V at slow_cold, 0.105 V at typical | `signoff sim ... op --corner slow_cold,typical` |
| 3 | bottom-quad bias at 15 uA/um with a divider, LO-on current at slow_cold from 2.64 to 2.45 mA | 0.104 V at slow_cold, 0.110 V at typical | `signoff sim ... op --corner slow_cold,typical,fast_hot` |
| 4 | half of the vg2 drop in rsil (1.52 kOhm rppd and 1.5 kOhm rsil), extracted core | 0.157 V at slow_cold, 0.152 V at slow_hot, at least 0.152 V at every corner | `signoff sim ... op` at the five corners |

The lowest x/y falls where LO-Q crosses zero, because LO-I then peaks and the
two top devices share the peak bottom current at equal gate voltage. There x
is va minus the top VGS at that current. At slow_cold va is held to 0.93 V by
vdd - vg2 of at least 0.15 V, and the top VGS at the crossing is about
0.82 V, so x cannot reach 0.15 V without a lower peak current, which costs
conversion gain. The wider top quad also loaded the LO-Q balun, whose peak
swing fell from 0.97 V to about 0.71 V (gate peak 1.28 V against 1.41 V), and
x did not move. Its conversion gain at slow_cold rose by 1.2 dB, which is kept
in mind for the next core revision; the drawn core keeps 14 um.
On the extracted core, with the new buffer and bias, the row read 0.164,
0.157, 0.138, 0.171 and 0.148 V (typical, slow_cold, slow_hot, fast_cold,
fast_hot) in a whole `signoff run`, so only the hot corners missed, where vdd
- vg2 still had 0.21 V or more. Attempt 4 lets the drop rise with temperature
and keeps it at slow_cold. vdd - vg2 then reads 0.153 V at slow_hot, so both
rows hold at every corner with a few mV to spare at slow_hot.

## Balun loss at 25 GHz

The RF balun model loses 2.09 dB at 25 GHz at slow_hot (run 3), above the
2 dB row.

| Attempt | Change | 11 GHz, fast_cold | 25 GHz, slow_hot | Run |
|---|---|---|---|---|
| 0 | input capacitor 8.2 um (102 fF) | 1.99 dB | 2.09 dB | run 3 |
| 1 | input capacitor 7.6 um | 2.06 dB | 1.87 dB | signoff sim passives |
| 1 | input capacitor 7.0 um | 2.13 dB | 1.68 dB | signoff sim passives |
| 2 | secondary halves 0.60 nH, input capacitor 8.2 um (lower turns ratio) | 2.24 dB | 2.12 dB | `signoff sim ... passives --corner slow_hot,fast_cold` |
| 2 | secondary halves 0.55 nH, input capacitor 7.6 um | 2.50 dB | 1.90 dB | same |
| 2 | 6 um cap_cmim across the secondary (second tuned side) | 1.32 dB | 6.28 dB | same |
| 3 | primary to secondary coupling 0.849 to 0.90, input capacitor 6.4 um (63 fF) | 1.94 dB | 1.83 dB | `signoff sim ... passives` at the five corners |

The input capacitor only moves the loss between the band edges, and both a
lower turns ratio and a tuned secondary lose more at one edge than they gain
at the other. The tighter coupling lowers the leakage inductance, which is
what limited 25 GHz, and the smaller input capacitor then recentres the band.
Every band edge is now below 2 dB at every corner.

## Subharmonic gain spread

The subharmonic gain runs from 0.70 dB at slow_hot to 7.64 dB at fast_cold in
run 3, a spread of 6.94 dB against the 4 dB goal. doc/budget.md splits it by
cause and by block: the buffer follows the supply and the core follows
temperature and process.

### Bottom-quad bias

The first cut's replica ran at 2 uA/um, so vg1 tracked the threshold voltage
and the LO-on current fell 26% from cold to hot. Replicas of the LO-on point
were tried first. The figure is the core current at the 45 deg frozen LO
phase (loop_tia core_ma, mA) at typical, slow_cold, slow_hot, fast_cold and
fast_hot, each from `signoff sim ... loop_tia` at the five corners.

| Replica | core_ma | Max over min |
|---|---|---|
| first cut, 10 um at 2 uA/um | 2.42 / 2.64 / 1.95 / 2.85 / 2.16 | 1.46 |
| 0.5 um at 172 uA/um, 0.45 V drop from a 50 uA copy in rppd | 3.03 / 2.00 / 2.20 / 3.78 / 3.59 | 1.89 |
| 2 um at 172 uA/um, the same drop | 2.69 / 1.81 / 2.07 / 3.42 / 3.33 | 1.89 |
| 2 um at 172 uA/um, rppd divider to 0.49 | 2.39 / 1.65 / 2.06 / 2.73 / 3.02 | 1.83 |
| 2 um at 15 uA/um, rppd divider to 0.81 (kept) | 2.68 / 2.45 / 2.22 / 3.11 / 2.78 | 1.40 |
| 2 um at 50 uA/um, rppd divider to 0.70 | 2.96 / 2.56 / 2.48 / 3.42 / 3.18 | 1.38 |

A replica at the LO peak density holds the current over temperature, but the
drop made from a copied current in rppd moves 40 mV with the resistor corner,
and the peak-density device moves differently from the quad over process
(design review RC-3). The kept divider halves the temperature slope of the
core term (1.2 dB instead of 2.0-2.4 dB from cold to hot) and keeps vg1 off
the resistor corner. The slow corners still lose to the fast ones, mostly
through the LO swing (0.88 V against 1.04 V at the cap corners) and the
balun. The buffer's feedback resistor (+9% at wcs, -10% at bcs) leans the
other way once the buffer gm no longer follows the supply.

### Buffer current held by a shared header

The buffers now share one rail fed by a PMOS header that copies the ibias
reference (figduo_rail), so their current no longer follows the supply. Each
step below came from `signoff sim signoff/figduo.toml BENCH` at the five
corners.

| Failure | Cause | Fix |
|---|---|---|
| rail at 0.10 V, no loop crossover | header gate on an inner net, not on ibbuf | header and its diode on the ibbuf port |
| trip point 0.30 V at fast_hot, top quad in triode, 177 ohm | with the current held, the L 0.3 um NMOS threshold fell at hot | buffer NMOS at L 0.5 um, trip 0.47-0.51 V at every corner |
| slow_cold buffer current 0.51 mA | 25 um PMOS fingers carried 2.2 times less current than 5 um ones | 600 um in 5 um fingers |
| lowest x/y 0.080 V at slow_cold | vcm slewed at 14 V/us on a 20 uA tail into 2.5 pF of load gates after a hard LO turn-on | 1:4 tail (80 uA) in figduo_cmfb |
| loop_cm 45 deg at fast_cold | the faster pair | compensation 0.34 pF to 1.9 pF (62.5 deg) |

With an rppd feedback resistor the held current left the transimpedance
1.83 dB apart over the corners (333 ohm at typical, 270 ohm at fast_hot),
because the inverter's gm per mA falls when hot and the fast corners pair
with the low resistor corner. The loop gain at 100 MHz is 0.47-0.72, so the
transimpedance follows the feedback resistor nearly one for one. The
resistor was therefore made to lean against the core.

| Feedback resistor | SHM gain, typical / slow_cold / slow_hot / fast_cold / fast_hot (dB) | Spread |
|---|---|---|
| rppd 2 x 6 um | 5.28 / 3.82 / 1.87 / 6.70 / 3.83 | 4.83 dB |
| rsil 0.5 x 57.6 um | 5.15 / 2.54 / 3.04 / 4.71 / 4.65 | 2.61 dB |
| rsil 0.5 x 49 um and rhigh 4 x 0.5 um | 5.84 / 4.00 / 3.25 / 6.08 / 4.77 | 2.83 dB |
| rsil 0.5 x 50.5 um and rhigh 8 x 0.5 um (kept) | 5.23 / 3.06 / 2.90 / 5.12 / 4.43 | 2.32 dB |

Each row is `signoff sim signoff/figduo.toml conv_shm --schematic` at the
five corners, with the centred LO hybrid below. The flatness relies on the
resistor corner moving with the device corner, as the specification's corners
pair them. The crossings runs check slow devices with bcs resistors.

### LO hybrid centred on the cap corners

The LO-I swing read 0.88 V at wcs and 1.04 V at bcs, because the coupler and
the primary tuning sat below 12 GHz at typical. 8% less cap_cmim area in the
coupler and the LO-I primary gives 1.01-1.09 V over the corners (passives).
The LO-Q primary was moved the other way (16.6 um), because the top gate peak
reached 1.503 V at fast_cold with the LO-Q primary also reduced.

## Core drawn in Magic

The core is drawn by layout/figduo_core.tcl from the kit's generators.

| Failure | Cause | Fix |
|---|---|---|
| M2.b at the 4 um PMOS fingers | with gate vias on, the generator's drain and source Metal2 came 0.15 um from the gate Metal2 | drain and source vias cut to 90%, gate bus 0.21 um outside the gate-via centres |
| devices off their intended places | `magic::gencell` places a cell by its lower-left corner | each generated cell moved onto its centre |
| rppd without EXTBlock in the GDS | Magic writes no 111/0 for rppd | layout/extblock.py adds it in `make layout` |

In the first run on the drawn core, still with the first-cut buffer and bias
(conv_shm at typical), the extracted core lost about 2.8 dB of SHM gain against
the schematic with its 10 fF estimates. Extraction gives about 40 fF on each
output, 32 fF on x/y and 22 fF on the quad sources, mostly drain to source
coupling inside the multi-finger devices (x to outp 7.6 fF, x to rfp 6.2 fF).
Moving the Metal3 straps to the outer half of each side won back 0.2 dB. The
LO at the IF loads rose by about 29 dB, because x couples more to outp
(7.6 fF) than to outn (4.4 fF) with M11 beside M5. It stays below -40 dBm.

## LO path drawn short

The LO lines of the drawn core were its largest extraction loss. Each LO
track ran the whole 28.8 um of the core 0.3 um from its partner, with the
p pins at one end and the n pins at the other, and vb ran beside loqp only.
layout/figduo_core.tcl now feeds each pair from the centre line of its row.
The outer devices of a quad take their gate stubs at the inner end of their
gate bus and the inner devices at the outer end, so the LO-I tracks are
13.4 and 10.8 um long and the LO-Q tracks 10.4 and 7.7 um. The line with the
longer track runs nearer the row and its partner gets the longer stubs, which
balances the pair. The RF tracks moved below the LO-I tracks, and vb and vcm
moved about 2 um clear of the LO-Q pair. Every top-quad and common-gate device
now has two risers on each of source and drain, as in the bottom row (Via3
cuts 56 to 68 and Via4 cuts 44 to 56 in the core GDS). The quads keep their
ABBA order with dummies, and x and y stay at 31.6 fF each.
`signoff run signoff/figduo_core.toml` passes DRC, LVS, its rows and its
fault, whose patch was regenerated for the moved lines.

### Gate load of the LO lines

bench/gate_load.sp holds the core at the frozen LO phases of bench/frozen.inc
(subharmonic mode, 0.45 V a side, 0 to 315 deg in 45 deg steps), drives each
pair differentially at 12 GHz through series sources in frozen.inc, and
prints each line's capacitance Im(I/V)/omega averaged over the eight phases,
with the p minus n imbalance of each pair. Figures are from
`signoff sim signoff/figduo_core.toml gate_load` at the five corners
(extracted) and the same with `--schematic`. The wiring column is the
extracted load minus the schematic load at the same corner.

| Line | Schematic, typical / range (fF) | Extracted before (fF) | Extracted now (fF) | Wiring before / now, typical (fF) | Wiring now, worst corner (fF) |
|---|---|---|---|---|---|
| loip | 47.5 / 45.1 to 50.7 | 68.9 | 61.3 | 21.4 / 13.7 | 14.5 (slow_hot) |
| loin | 47.5 / 45.1 to 50.7 | 68.7 | 61.1 | 21.1 / 13.6 | 14.4 (slow_hot) |
| loqp | 34.5 / 33.3 to 36.2 | 55.3 | 43.9 | 20.8 / 9.4 | 9.8 (slow_hot) |
| loqn | 34.5 / 33.3 to 36.2 | 52.2 | 43.6 | 17.7 / 9.1 | 9.5 (slow_hot) |

The imbalance reads 0.26 fF (LO-I) and 3.10 fF (LO-Q) before and 0.15 fF and
0.32 fF now, the same within 0.01 fF at every corner, because Magic's wire
capacitors do not follow the corner. Of what remains on LO-I, about 5 fF is to
vss, 3.4 fF to rfp and rfn and 2.8 fF to x and y, most of it at the gate buses
inside the rows, and 1.3 fF to the partner line. The rows in
signoff/figduo_core.toml hold each line below the lowest schematic load over
the five corners plus 20 fF (65 fF on LO-I, 53 fF on LO-Q), which is never
looser than 20 fF of wiring at any corner, and each pair within 1 fF.

### Layout recipe

Magic exits 0 after an error in its script and leaves an older GDS in place.
The layout recipe now removes the GDS first and fails when magic.log holds an
error. On a scratch copy of the worktree with a call to an unknown proc added
to figduo_core.tcl, `make layout` stopped with "invalid command name
"no_such_proc"" and exit status 2, and left no GDS. The old recipe on the same
copy exited 0 and passed the previous GDS on to extblock.py.

### Route estimates

circuit/figduo.spice now counts the routes between the blocks as kit
cparasitic loads. The LO pins sit at the centre line of the core, the RF
pins at the ends of the 28.8 um source tracks and the outputs at the ends of
their tracks, with the passives and buffers beside the core. Metal5 2 um wide
is taken at 69 aF/um to substrate and 1 um wide at 62 aF/um (the kit's Magic
extraction values).

| Net | Estimate | Load a line |
|---|---|---|
| loip, loin, loqp, loqn | 100 um of 2 um Metal5 | 7 fF |
| rfp, rfn | 40 um of 2 um Metal5 | 2.8 fF |
| outp, outn | 30 um of 1 um Metal5 | 1.9 fF |
| if_p, if_n | 60 um of 2 um Metal5 | 4.2 fF |

figduo_iq carries the same RF, output and IF estimates in each channel, beside
its 14 fF of LO route a line. With the short LO lines and the old hybrid, the
SHM gain at typical read 1.53 dB without routes, 0.83 dB with the LO routes
alone and 0.74 dB with all of them, so the 7 fF LO routes cost 0.70 dB
(scratch copies of conv_shm on the trapezoidal rule, see below).

### LO hybrid retuned

With the new layout and the routes, the old secondaries left the swings at
0.79 to 0.93 V (LO-I) and 0.66 to 0.78 V (LO-Q) over the corners
(`signoff sim signoff/figduo.toml passives` at the five corners), and the SHM
gain at -1.91 dB at slow_hot. The secondaries were retuned on scratch copies
of the run decks that `signoff sim` writes: conv_shm on the trapezoidal rule at
reltol 1e-3 and a 2 ps step (within 0.02 dB of the project's options on the
final tune), and op as it stands, each with the two secondaries set as listed
and their series R kept at Q 10 at 12 GHz. An AC model of the hybrid loaded by
the extracted gate load and route of each line predicted the swings within
0.02 V and the phase within 3 deg, and chose the points to run. The amplitudes
and the phase of LO-Q against LO-I are taken from the gate voltages over the
last 10 ns of the conversion run.

Two findings set the tune. The SHM gain follows the phase of LO-Q against
LO-I at the gates far more than either swing: at typical it rose from 0.07 dB
at -71 deg to 2.60 dB at -118 deg at nearly equal swings, while a stronger
LO-Q at the same phase lowered it. The lowest x/y (op, read 10 to 12 ns into
an unramped run) falls as the gain rises, because x is then lowest where the
LO-Q crossing meets the bottom quad's current peak, and a larger LO-I raises
that peak. Every tune that passed 0 dB at slow_hot took the lowest x/y at
slow_cold below the 0.15 V row, so the secondaries were set for the most gain
that holds x/y with about 10 mV to spare.

| Attempt | LO-I / LO-Q secondary half (nH) | slow_hot: LO-I / LO-Q amplitude (V), phase (deg) | SHM gain at slow_hot (dB) | Lowest x/y at slow_cold (V) |
|---|---|---|---|---|
| old | 1.893 / 1.996 | 0.815 / 0.689, -84 | -1.91 | 0.160 |
| P1 | 1.0 / 1.2 | 0.713 / 0.807, -116 | -2.00 | 0.180 |
| P2 | 1.1 / 1.2 | 0.782 / 0.802, -109 | -1.56 | 0.149 |
| P3 | 1.2 / 1.2 | 0.838 / 0.793, -101 | -1.35 | 0.132 |
| P4 | 1.0 / 1.4 | 0.730 / 0.834, -126 | -1.65 | 0.174 |
| P5 | 1.1 / 1.4 | 0.801 / 0.828, -119 | -1.18 | 0.141 |
| P6 | 1.2 / 1.4 | 0.857 / 0.819, -111 | -0.93 | 0.122 |
| O | 1.05 / 1.3 | 0.758 / 0.822, -117 | -1.55 | 0.159 |
| R1 | 1.05 / 1.5 | 0.776 / 0.833, -127 | -1.26 | 0.153 |
| R2 | 1.1 / 1.6 | 0.818 / 0.825, -128 | -0.95 | 0.135 |
| R3 | 1.0 / 1.6 | 0.746 / 0.831, -135 | -1.44 | 0.170 |
| S1 | 1.0 / 1.8 | 0.759 / 0.809, -142 | -1.36 | 0.169 |
| S2 | 1.0 / 2.0 | 0.768 / 0.777, -148 | -1.35 | 0.170 |
| T1 | 1.05 / 2.0 | 0.806 / 0.774, -144 | -1.08 | 0.149 |
| T2 | 1.05 / 2.3 | 0.815 / 0.718, -151 | -1.19 | 0.151 |
| T3 | 1.1 / 2.3 | 0.850 / 0.714, -148 | -1.00 | 0.134 |
| V | 1.0 / 2.5 | 0.780 / 0.685, -158 | -1.51 | 0.173 |
| Q4 | 1.1 / 1.8 | 0.831 / 0.802, -135 | -0.86 | 0.132 |
| Q2 | 1.2 / 1.8 | 0.889 / 0.792, -127 | -0.57 | 0.111 |
| Q1 | 1.3 / 2.0 | 0.935 / 0.746, -125 | -0.43 | 0.100 |
| kept | 1.02 / 2.1 | 0.787 / 0.758, -149 | -1.26 | 0.162 |

Q1 also reads 0.134 V of lowest x/y at slow_cold in the settled conversion
run, so the miss is not only the op bench's early read. At typical, the
halves at the swing peaks (1.4 and 1.5 nH, 1.06 and 0.82 V in the AC model)
read 2.25 dB. A 14 um LO-Q primary capacitor with a 1.65 nH LO-Q half raised
LO-Q to 1.03 V but read 1.91 dB, so the primaries were left as they are. In fundamental mode the top-quad fingers
carry 2.5 nA on average (12 nA at most) at fast_cold with the kept tune,
against 2.55 mA in the common-gate pair, so the top quad stays off.

The kept secondaries give these figures on the extracted core, against run 7
(the last whole `signoff run signoff/figduo.toml`, old layout, no routes, old
secondaries). The rows are from `signoff sim signoff/figduo.toml BENCH` at the
five corners (conv_shm, conv_fm, passives, op).

| Figure | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| SHM gain, run 7 (dB) | 0.909 | -0.558 | -1.69 | 0.76 | -0.428 |
| SHM gain, now (dB) | 1.447 | -0.128 | -1.278 | 1.513 | -0.198 |
| FM gain, run 7 (dB) | 8.66 | 6.67 | 7.35 | 7.85 | 7.83 |
| FM gain, now (dB) | 8.709 | 6.724 | 7.418 | 7.855 | 7.941 |
| LO-I swing, run 7 / now (V) | 0.865 / 0.830 | 0.795 / 0.791 | 0.813 / 0.789 | 0.882 / 0.842 | 0.909 / 0.835 |
| LO-Q swing, run 7 / now (V) | 0.686 / 0.872 | 0.653 / 0.743 | 0.631 / 0.728 | 0.713 / 1.045 | 0.692 / 1.026 |
| top gate peak, run 7 / now (V) | 1.23 / 1.312 | 1.25 / 1.284 | 1.25 / 1.285 | 1.19 / 1.341 | 1.17 / 1.326 |
| lowest x/y, run 7 / now (V) | 0.175 / 0.199 | 0.157 / 0.162 | 0.152 / 0.162 | 0.168 / 0.201 | 0.163 / 0.199 |
| LO / 2LO at the IF, SHM, now (dBm) | -80.6 / -54.3 | -83.0 / -58.8 | -82.8 / -60.1 | -77.4 / -50.2 | -78.1 / -51.9 |
| LO / 2LO at the IF, FM, now (dBm) | -78.8 / -55.2 | -81.6 / -60.3 | -82.0 / -62.4 | -75.9 / -49.4 | -76.6 / -52.0 |

The SHM spread is 2.79 dB (2.60 dB in run 7), inside the 4 dB row and above
the 2.5 dB stretch row. Two aims are missed. The SHM gain stays below 0 dB at
slow_cold (-0.13 dB), slow_hot (-1.28 dB) and fast_hot (-0.20 dB), and the
spread stays above 2.5 dB. Both are held by the lowest x/y at the slow corners,
whose row binds before the hybrid can reach them, as the table of attempts
shows. More x/y headroom (the vg2 drop, or the op bench read after it has
settled) is the lever that would free the hybrid for more gain.

With the kept tune, `signoff sim signoff/figduo.toml power --corner typical`
reads 6.99 mW (6.97 mW in run 7) and `signoff sim signoff/figduo.toml lo2_leak
--corner typical` reads -58.5 dBm of 2LO at the RF port on the worst of 20
mismatch samples (-59.8 dBm in run 7). The model bench and the mode change
were not rerun on it.

### LO hybrid of the I/Q pair

Each LO line of the pair carries two cores and 14 fF of route, which is twice
figduo's line with its 7 fF route, at twice the LO power. The pair's
secondaries are therefore half of figduo's (0.51 and 1.05 nH), and the AC
model of the hybrid gave the same swings within 0.005 V and the same phase
within 0.5 deg as figduo's. With the old halves (0.823 and 0.848 nH) on the
new layout, the AC model read LO-Q at -83 deg against LO-I at typical. The
figures below are from `signoff sim signoff/figduo.toml conv_iq_shm` and
`conv_iq_fm` at the five corners (extracted cores), against run 7.

| Corner | SHM gain I / Q, run 7 (dB) | SHM gain I / Q, now (dB) | SHM phase error / amplitude, now (deg / dB) | FM gain I / Q, now (dB) | FM phase error / amplitude, now (deg / dB) | LO-I / LO-Q swing, SHM, now (V) |
|---|---|---|---|---|---|---|
| typical | -3.00 / -3.51 | -2.54 / -2.98 | 0.44 / -0.44 | 4.85 / 5.23 | 0.24 / 0.38 | 0.83 / 0.89 |
| slow_cold | -4.80 / -5.15 | -4.27 / -4.55 | -1.60 / -0.27 | 2.88 / 3.15 | 3.54 / 0.27 | 0.79 / 0.77 |
| slow_hot | -5.97 / -6.29 | -5.43 / -5.71 | -2.03 / -0.27 | 3.61 / 3.88 | 4.03 / 0.26 | 0.79 / 0.77 |
| fast_cold | -2.82 / -3.47 | -2.33 / -2.95 | 2.07 / -0.62 | 3.80 / 4.53 | -2.31 / 0.73 | 0.84 / 1.05 |
| fast_hot | -4.03 / -4.63 | -4.06 / -4.64 | 2.28 / -0.58 | 3.99 / 4.69 | -2.40 / 0.70 | 0.83 / 1.05 |

Every row of the pair holds at every corner. The FM phase error at slow_hot
(4.03 deg, 3.89 deg in run 7) is the closest to its 5 deg row.

## Crossings of the ranges

The shortest bench of each block ran once at the crossings that the ranges
allow, with `make crossings` (`signoff sim bench/crossings.toml ...`, extracted
core). bench/crossings.toml adds four corners to the specification's five:
slow devices at 1.32 V and -40 C (slow_cold_1v32), fast devices at 1.08 V and
105 C (fast_hot_1v08), and the passives at the other extreme from the devices
(slow_cold_bcs, fast_cold_wcs).

| Figure | slow_cold_1v32 | fast_hot_1v08 | slow_cold_bcs | fast_cold_wcs |
|---|---|---|---|---|
| conv_shm gain_db | 1.80 | -1.03 | -1.80 | 2.01 |
| conv_shm lo2_at_if_dbm | -49.6 | -48.4 | -46.5 | -49.5 |
| conv_shm settle_db | 0.003 | 0.008 | 0.004 | 0.003 |
| loop_tia pm_deg | 123.0 | 132.4 | 142.8 | 121.2 |
| loop_tia zt_ohm | 354 | 282 | 233 | 311 |
| loop_cm pm_deg | 63.7 | 74.9 | 76.5 | 61.0 |
| startup settle_ns | 320 | 352 | 362 | 289 |
| power_down vdd_ua | 0.001 | 2.27 | 0.004 | 0.016 |
| op xy_min_v | 0.215 | 0.141 | 0.122 | 0.213 |
| op headroom_v | 0.351 | 0.294 | 0.213 | 0.423 |
| op gate_peak_v | 1.30 | 1.14 | 1.24 | 1.21 |
| passives worst balun loss (dB) | 1.83 | 1.94 | 1.94 | 1.83 |
| passives lo_swing_i_v / lo_swing_q_v | 0.80 / 0.67 | 0.91 / 0.69 | 0.94 / 0.73 | 0.76 / 0.63 |

Every block works at every crossing and every row holds there but one. The
lowest x/y misses 0.15 V at fast_hot_1v08 (0.141 V) and at slow_cold_bcs
(0.122 V). The vg2 drop is made of resistors, so with bcs resistors under slow
devices the drop is 10% short while the top quad's VGS is at its slow value.
That case is listed in signoff/pending (crossings_xy). The subharmonic gain
at the crossings spans -1.80 to 2.01 dB, wider than over the five corners,
because the feedback resistor's lean then works against the devices; every
crossing stays above the -8 dB row by more than 6 dB.


### Crossings after the LO path, balun and bias changes

`make crossings` was rerun on the merged extracted core with the settled op
bench at 45, 50 and 55 uA, and with two crossings added at 105 C: slow devices
with bcs passives (slow_hot_bcs) and fast devices with wcs passives
(fast_hot_wcs). The command was `signoff sim bench/crossings.toml op startup
loop_tia loop_cm passives power_down conv_shm` at the six crossings (-j 3).

| Figure | slow_cold_1v32 | fast_hot_1v08 | slow_cold_bcs | fast_cold_wcs | slow_hot_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| conv_shm gain_db | 2.76 | -0.64 | -1.63 | 3.45 | -2.45 | 1.40 |
| conv_shm lo2_at_if_dbm | -58.5 | -51.9 | -51.0 | -60.6 | -52.6 | -60.3 |
| conv_shm settle_db | 0.0002 | 0.010 | 0.005 | 0.003 | 0.017 | 0.0002 |
| loop_tia pm_deg | 123.0 | 131.9 | 142.4 | 121.3 | 128.3 | 124.3 |
| loop_tia zt_ohm | 361 | 279 | 226 | 304 | 261 | 299 |
| loop_cm pm_deg | 63.8 | 75.2 | 76.4 | 61.8 | 77.5 | 67.8 |
| startup settle_ns | 322 | 353 | 360 | 289 | 328 | 341 |
| power_down vdd_ua | 0.002 | 2.29 | 0.004 | 0.021 | 0.245 | 2.46 |
| op xy_min_v, 45 / 50 / 55 uA | 0.192 / 0.197 / 0.202 | 0.206 / 0.212 / 0.218 | 0.251 / 0.249 / 0.249 | 0.146 / 0.152 / 0.158 | 0.276 / 0.278 / 0.279 | 0.180 / 0.189 / 0.197 |
| op headroom_v, 45 / 55 uA | 0.410 / 0.375 | 0.310 / 0.269 | 0.192 / 0.160 | 0.515 / 0.480 | 0.202 / 0.165 | 0.534 / 0.490 |
| op gate_peak_v, 55 uA | 1.32 | 1.33 | 1.47 | 1.19 | 1.47 | 1.18 |
| passives worst balun loss (dB) | 1.74 | 1.78 | 1.78 | 1.74 | 1.78 | 1.74 |

The device drop fixed both earlier misses: the lowest x/y reads 0.249 V at
slow_cold_bcs (0.122 V before) and 0.212 V at fast_hot_1v08 (0.141 V). One
case misses: fast_cold_wcs with a 45 uA reference reads 0.146 V, because the
wcs caps detune the LO hybrid towards more LO-I at the fast devices' lower
threshold. It holds at 50 and 55 uA there. It is listed in signoff/pending
(crossings_xy). The top gate peak reaches 1.47 V with bcs caps, within the
1.5 V row.

The subharmonic gain over the five corners (run 8) and the six crossings
together spans -2.45 dB (slow_hot_bcs) to 3.45 dB (fast_cold_wcs), 5.9 dB,
because the feedback resistor's lean and the hybrid's tuning follow the
passives corner and the core follows the devices. Every case stays more
than 5.5 dB above the -8 dB row.

## Model against the transistors

The model's subharmonic gain must lie within 1 dB of the extracted
transistors at every corner. The transistor figures below are those of the
conversion bench at the same corner (run 5: 0.91 dB typical, -0.56 dB
slow_cold, -1.69 dB slow_hot). Each attempt was run with
`python3 model/bench.py --no-transistor` on the corner's header and netlist
from `signoff sim signoff/figduo.toml model`.

| Attempt | Model | typical | slow_cold | slow_hot |
|---|---|---|---|---|
| 1 | quasi-static commutation at 100 MHz, mean quad current at 24.1 GHz, x/y share at 12.1 GHz over 100 MHz | 2.54 dB (error 1.6) | | |
| 2 | frozen transfer through the balun at 24.1 GHz, x/y transfer at 12.1 GHz over 24.1 GHz | 3.14 dB (error 2.2) | | |
| 3 | as 2, with the x/y node solved as a periodically time-varying equation (conversion matrix) | 0.71 dB (error 0.20) | -1.68 dB (error 1.12) | -0.99 dB (error 0.70) |
| 4 | as 3, with x/y held at their values in the LO-on transient | -0.84 dB (error 1.75) | -1.31 dB (error 0.75) | -7.10 dB (error 5.4) |
| 5 | as 3, with x/y held at the one level where the quads' mean currents balance | 3.04 dB (error 2.13) | 1.62 dB (error 2.18) | 0.83 dB (error 2.52) |

Attempts 1 and 2 count the x/y capacitance wrongly. Attempt 1 takes the
quad's commutation at 100 MHz, where the x/y node costs nothing, and a
single share factor cannot split the 12.1 and 36.1 GHz paths. Attempt 2
evaluates the x/y node at 24.1 GHz and corrects it per harmonic, but at 12
GHz the node's time constant is a large part of the time over which the top
quad's conductance moves, so the node does not follow the LO
quasi-statically. Attempt 3 solves the node as a linear periodically
time-varying equation from its time constant at each frozen phase, and it is
the model that the model bench runs.

Attempt 4 tested why slow_cold reads low. In the frozen operating points x/y
float up to 0.47 V at the phases where the top quad carries little current,
while the LO-on transient holds them between 0.09 and 0.16 V, because the
node capacitance cannot follow. Holding x/y at the transient's values put
the bottom quad in triode at slow_hot and lost 5 dB, because the 3 ns LO
transient of the model has not yet reached the LO-on x/y level that the 70 ns
conversion run settles to (0.152 V at least, op bench). Attempt 5 held x/y
at the level where the mean currents of both quads balance over the period
(0.25 V at typical and slow_cold, 0.28 V at slow_hot). It tracks the corners
better, reading 2.1 to 2.5 dB high at all three, but every corner then misses
the 1 dB row. Attempt 3 was kept, and model_agreement stays listed at its
best figures.

## Mode change under the controller

bench/mode_change.sp runs FM, SHM and FM again under figduo_ctrl (extracted
core, reltol 1e-3, 2 ps maximum step). The SHM step is 0.033 dB at typical
and 0.025 dB at slow_cold, and va is within 1.3 mV of its final value when
fm_en falls, so SHM_OVERLAP is long enough. Two failures showed up, and
neither was changed here, because the fixes lie in figduo_mode and in the
controller.

### FM gain after the return from SHM at slow_cold

In the 10 ns window from 5 ns after shm_en falls, the FM gain reads 0.58 dB
below its steady value at slow_cold (row at most 0.5 dB) and 0.02 dB at
typical. va falls from 0.92 V at about 100 mV/ns through the 2 um pull-down
Xvaoff in figduo_mode. It reads 458 mV at 5 ns and 101 mV at 10 ns, and is
below 10 mV only after about 15 ns. While va is up, the top quad still takes
part of the core current from the common-gate pair. Xvaoff was sized for
3 pF, but va carries about 4.5 pF (two 2 pF centre-tap bypasses and the top
gates). Xvaoff was widened to 6 um, so that va falls about three times
faster; run 6 holds the row with it.

| Window start after shm_en falls (ns) | 2 | 3 | 4 | 5 | 6 | 7 | 8 | steady |
|---|---|---|---|---|---|---|---|---|
| FM gain, typical (dB) | 8.05 | 8.57 | 8.63 | 8.63 | 8.64 | 8.62 | 8.60 | 8.62 |
| FM gain, slow_cold (dB) | 5.35 | 5.94 | 5.93 | 6.05 | 6.37 | 6.57 | 6.62 | 6.63 |

### FM not settled when the controller leaves it after power-up

The controller enters SHM 300 ns (BIAS_WAIT) after bias_en. In the last 10 ns
before shm_en rises, the FM gain reads 7.20 dB at typical and 1.57 dB at
slow_cold, against 8.62 and 6.63 dB once FM has settled. At power-up each
buffer output charges its 1 nF DC block into 50 ohm from the buffer's held
current. The startup bench times that charge on a different start: vdd ramps
from 0 V in 100 ns with bias_en and shm_en high, fm_en low and the LO off, and
the IF common mode is within 10 mV 294 ns (fast_cold) to 426 ns (slow_cold)
after the ramp ends, 352 ns at typical (run 8, extracted core). No bench
times the IF from a bias_en edge on a supply that is already up.
BIAS_WAIT was worked from vg1 alone (259 ns). The mode change itself is not
harmed, because SHM runs for 250 ns with FM before fm_en falls. BIAS_WAIT was
left at 12 cycles, because it guards vg1, which SHM needs. The datasheet
gave the start-up time with the bench's conditions and stated that the
first SHM entry after power-up could come before the IF had settled. The
wait was later set from the IF (Wake-up and standby).

## Wake-up and standby

The controller wakes the IP in FM, with bias_en and fm_en on the same clock
edge, and enters SHM BIAS_WAIT cycles later with its 250 ns overlap. Both
wake-up times are read in the mode change run, which starts from a bias_en
edge with the supply up and the LO on. The post script slides a 10 ns window
in 1 ns steps from the bias_en rise to the last window before shm_en rises,
and from the fall of fm_en to the last window before fm_en rises again. A
wake-up time ends with the first window after which every window reads the
gain within 0.5 dB of the same mode's steady gain at the end of the run. A
row cannot take a figure from another bench, so the FM gain settled after the
return from SHM stands in for conv_fm's gain. The two agree within 0.02 dB
(8.911 against 8.930 dB at typical, 6.893 against 6.882 dB at slow_cold,
7.511 against 7.502 dB at slow_hot).

The deck now saves from 40 ns, so that the bias_en rise at 54 ns is in the
raw file, and it runs for 916 ns.

| Event in bench/mode_change.sp | Time (ns) |
|---|---|
| bias_en and fm_en rise | 54 |
| mode_fm falls | 300 |
| shm_en rises, BIAS_WAIT after bias_en | 504 |
| fm_en falls | 754 |
| mode_fm rises | 765 |
| fm_en rises | 829 |
| shm_en falls | 879 |
| run ends | 916 |

### FM left before it settled after power-up

With BIAS_WAIT at 12 cycles, shm_en rose 300 ns after bias_en. The FM gain in
the last window before it read 7.40 dB at typical, 1.40 dB at slow_cold and
3.14 dB at slow_hot, against 8.87, 6.87 and 7.49 dB at the end of the run.
The wait had been worked from vg1 alone, which settles in 259 ns. The IF
takes longer, because each buffer output charges its 1 nF DC block into
50 ohm from the buffer's current. Between 60 and 250 ns after bias_en the DC
across the 50 ohm load reads 73 to 89 mV at typical (1.5 to 1.8 mA) and 65 to
80 mV at slow_cold (1.3 to 1.6 mA). While the output slews, the FM gain stays
5.2 to 5.7 dB short at slow_cold, and it comes within 0.5 dB only when the
output reaches the trip point. At typical a slower tail follows (0.62 dB
short at 360 ns).

The fix sets BIAS_WAIT from the FM wake-up time, which a run with BIAS_WAIT at
24 cycles read first. BIAS_WAIT is now 18 cycles (450 ns), 75 ns above the
slowest FM wake-up. The counter width follows the longest count ($clog2 of
BIAS_WAIT, 5 bits), because 4 bits wrap above 16 cycles. The self-checking
bench holds its own FM_WAKE_NS of 375 ns and fails if shm_en rises sooner
after bias_en. The reset test now waits 24 cycles before it asks for SHM, so
that its overlap sample still falls inside the overlap.

| Attempt | Controller and deck | FM wake-up, typical / slow_cold / slow_hot (ns) | SHM wake-up (ns) | FM before shm_en against settled (dB) |
|---|---|---|---|---|
| 1 | BIAS_WAIT 12, 4 bits, 766 ns, saved from 40 ns | not reached before shm_en (354 ns) | | -1.47 / -5.48 / -4.35 |
| 2 | BIAS_WAIT 24, 5 bits, 1066 ns (t_fm 915 ns) | 379 / 384 / 355 | 860 | -0.04 / -0.01 / -0.02 |
| 3 | BIAS_WAIT 18, 5 bits, 916 ns (t_fm 765 ns), reference opened in standby | 374 / 375 / 348 | 710 | -0.20 / -0.05 / -0.09 |

Each attempt is `signoff sim signoff/figduo.toml mode_change --corner
typical,slow_cold,slow_hot -j 3`. Attempts 1 and 2 ran before the reference
change below, and the times of attempt 2 were read from its raw files with
`python3 -m figduo.post mode_change --raw mode_change.raw --wake-up`. In
attempt 2 the FM gain was within 1 dB from 325, 379 and 328 ns and within
0.1 dB from 514, 428 and 453 ns. In attempt 3 the mode change steps read
0.025 dB (FM, typical) and 0.046 dB (SHM, slow_hot).

The SHM wake-up is BIAS_WAIT plus the 250 ns overlap plus about 10 ns, so it
reads 710 ns at the three corners. The fast corners are not run. Their
buffers carry more current and charge the DC blocks sooner (the startup bench
reads 291 ns at fast_cold against 416 ns at slow_cold).

The three attempts took 1268, 1620 and 1284 CPU s (user time of the whole
`signoff sim` at three corners, post included, on a machine shared with other
runs). Attempt 3 runs 150 ns longer than attempt 1 and cost about the same,
so the spread of the shared machine is as large as that difference.

### Flow with the wider counter

With the 5-bit counter the flow stopped at its corner timing with "nets
without parasitics at slow". OpenSTA found one driver without parasitics,
clkload0/Y, a dummy load that CTS had added to balance the clock tree, whose
output drives no net. flow/config.mk now passes CTS its stock arguments with
-dont_use_dummy_load through CTS_ARGS. `signoff sim signoff/figduo.toml flow
--corner typical` then gave 61 cells, setup slack 18.82 ns (slow), hold slack
0.108 ns (fast) and no route violations, against 18.9 and 0.104 ns in run 10.
`signoff sim signoff/figduo.toml logic --corner typical` gave 0 failures and
0 unknowns, and with tests/faults/shm_overlap_rounded_down.patch applied the
bench reported 4050 failures.

### Reference current in standby

In standby the ibias pin still sank about 50 uA at every corner, because the
reference diode Xref in figduo_bias had no enable. A switch at the pin was
not tried. Its source would sit at the diode's 0.56 V, so at slow_cold its
gate would see only 0.52 V from the 1.08 V enable, before body effect.

Xref now returns to vss through its own switch Xrefen (4 um, L 0.3 um, gate on
bias_en), whose gate sees the whole supply. The two copies of the reference,
Xsink into the PMOS mirror and Xsinkbuf into the rail, had their enables in
their drains. Both enables moved under the sources, where they match Xrefen,
so every copy sees the same source drop. With bias_en low the pin rises to
vdd through the bench's PMOS mirror and its current stops. The mirror gates
then sit at the pin and each drain at a rail (pgate through Xpoff, ibbuf
through the rail's Xoff), so no node floats. vg1 and vg2 are still pulled to
vss.

| Attempt | Reference path | ibias with bias_en low, worst (uA) | vdd with bias_en low, worst (uA) |
|---|---|---|---|
| 1 | Xref diode straight to vss, no enable | 50.44 (fast_cold), 49.06 at least | 2.43 (fast_hot) |
| 2 | Xref and both copies through source switches on bias_en | 0.095 (fast_hot) | 2.41 (fast_hot) |

Both attempts are `signoff sim signoff/figduo.toml power_down` at the five
corners, and the new row standby_bias_current misses on attempt 1. Attempt 2
reads ibias 0.94 nA at typical, 1 pA at slow_cold, 5.4 nA at slow_hot,
0.12 nA at fast_cold and 95 nA at fast_hot, all positive. The I/Q pair's
power_down_iq reads its two ibias pins together at 2 pA (slow_cold) to
0.19 uA (fast_hot), and 4.82 uA into its vdd pin at fast_hot.

With the copies' enables under their sources, Xsink no longer loses 0.10 V of
VDS to its enable, so it copies ibias more closely and the top stack carries a
little more current. vdd - vg2 with 55 uA fell from 0.160 to 0.156 V at
slow_cold and from 0.165 to 0.162 V at slow_hot (`signoff sim
signoff/figduo.toml op --corner slow_cold,slow_hot --at iref=55u`, before and
after). Every row rerun with the change holds:

| Bench, `signoff sim` run | Worst figure |
|---|---|
| op, five corners, `--at iref=45u,50u,55u` | vdd - vg2 0.156 V (slow_cold, 55 uA), x/y 0.181 V (slow_cold, 45 uA), gate peak 1.352 V (fast_cold, 55 uA) |
| conv_shm and conv_fm, five corners | SHM -0.79 dB (slow_hot) to 1.92 dB (typical), FM 6.88 dB (slow_cold), 2LO at the IF -48.9 dBm (fast_cold, FM) |
| power, typical | 7.14 mW |
| startup, five corners | 416 ns (slow_cold) |
| loop_tia and loop_cm, five corners | 119.6 and 67.7 deg (fast_cold) |
| lo2_leak, typical, 20 samples | -57.7 dBm (sample 12) |
| power_down_iq, five corners | 4.82 uA into vdd (fast_hot) |

tests/faults/vg1_divider_swapped.patch was refreshed for the three added lines
and still applies. With it applied, `signoff sim signoff/figduo.toml model
--corner slow_cold` read the SHM IIP3 at -11.7 dBm, so shm_iip3 misses as
before. slow_hot was not run with the fault.

## Length of a whole run

Run 6 took 38 min 46 s, above the 30 minutes that CI aims at. The mode change
(about 1130 CPU s a corner) was the last bench to start, 13.5 min into the
run, because its rows stood last, and the faults then reran the model bench
at both slow corners (6.8 min each). Three changes were tried:
- The model bench now starts its transistor reference beside its block runs,
  so it takes 238 s of wall time at slow_cold instead of 408 s.
- The mode-change rows now stand first among the project's rows, so the run
  starts it as soon as the locked rows' runs have started.
- Turning the LO on only at 250 ns in the mode-change run saved nothing
  (1127 against 1129 CPU s at typical), because the 2 ps maximum step sets the
  step count whether the LO runs or not. It was not kept.

With the first two changes, CI on a clean clone took 33 min 5 s: the benches
29 min 29 s (the mode change started 8 min in), the faults 3 min 16 s. A
second CI run, after a change that only shares code, took 34 min 18 s. It is
still above 30 minutes. The mode change's 766 ns are set by the controller's
counts (power-up, BIAS_WAIT, both overlaps), so what remains is its CPU per
nanosecond on the extracted core.

The next attempts looked at that CPU per nanosecond. Each was timed with
ngspice on one core at typical, on copies of the run folders of the last CI
run.
- KLU in place of Sparse 1.3 (`.options klu`): 218 against 220 CPU s for
  conv_shm, and no change for the mode change. The matrix solve is not where
  the time goes. Not kept.
- Looser vntol, or a lower abstol with chgtol: every run takes three Newton
  iterations per step at the 2 ps maximum (150,186 iterations for 50,071
  steps in 100 ns), and neither setting changed that. Not kept.
- The controller in d_cosim costs nothing measurable: the same 100 ns with
  the enables from PWL sources took 128.7 against 128.7 CPU s.
- The extracted core is simulated finger by finger, 138 transistors where the
  schematic has 12, and that is where the time goes. Merging the parallel
  fingers of Magic's extraction into multi-finger devices with the summed
  junction areas cut conv_shm from 220 to 78 CPU s, but read its gain 3.63 dB
  against 0.91 dB. An AC check of one 20 um device shows the merged device
  with given junction areas carrying less drain-side charge at 12 GHz than
  ten single fingers, so the two netlists are not the same circuit to the
  model. Not kept, because the figures would move with the netlist and not
  with the design.
- The trapezoidal rule in place of gear. At reltol 1e-3 and 2 ps it read
  conv_shm's gain at 0.911 dB against 0.909 dB (gear, 1e-4, 1 ps) in 83
  against 220 CPU s, where gear at 1e-3 read 0.714 dB, and 0.264 dB at 4 ps.
  Gear damps the 24 GHz tone, the trapezoidal rule does not. The mode change
  at 4 ps took 627 CPU s against 1129 s, with its steps within 0.003 dB of
  the gear run's and its SHM gain within 0.06 dB of the 1e-4 run. Kept for
  the mode change (4 ps) and for the I/Q pair's runs (2 ps).

## I/Q pair

The pair shares the quadrature LO, so its quadrature comes from an RF split
(doc/architecture.md). Its rows hold the phase error within 5 deg and Q
against I within 1 dB at every corner. The attempts, with the transistor
figures from `signoff sim` of conv_iq_shm and conv_iq_fm:

| Attempt | RF split | Result |
|---|---|---|
| 1 | High-pass and low-pass T arms in parallel | Worked by hand at review (IQ-1): 26.5 deg and 2.9 dB of error at 12.1 GHz, 23.6 deg and 6.2 dB at 24.1 GHz with the real load. Dropped before it was built. |
| 2 | Coupled-line hybrid, quarter wave at 19 GHz, coupling 0.76, 0.94 ps trim | AC with the balun and quad stand-in: +5.1 and -5.3 deg at the wcs cap corner. Not simulated on transistors. |
| 3 | The same at 20 GHz, 0.9 ps | At typical: SHM -2.39 deg and -0.74 dB, FM +2.07 deg and +0.22 dB. LO swings 0.74 and 0.60 V, so the LO secondaries were shortened. |
| 4 | 19.5 GHz, coupling 0.75, 0.9 ps, LO retuned | Phase error -5.6 and -5.8 deg (SHM) and +4.95 and +5.38 deg (FM) at slow_cold and slow_hot, within 2.7 deg elsewhere. Missed at the slow corners. |
| 5 | As 4, with a series resonator at 16.7 GHz on the coupled port | SHM -2.03 to +2.47 deg and -0.64 to -0.31 dB, FM -2.58 to +3.89 deg and +0.22 to +0.72 dB over the five corners. Kept. |

The lossy odd mode of the Q 10 lines is what separates the bands: the
coupled port leads by about 10 deg more at 24.1 GHz than at 12.1 GHz, and a
plain delay can only share that error between the bands. Over the corners of
attempt 4 the spread between the bands ran from 0.2 deg (fast) to 11 deg
(slow), so no delay held both within 5 deg. The resonator turns the I arm one
way below its resonance and the other way above it, so it closes the spread
instead of moving it.

With both LO secondaries at half of figduo's, the 7 fF of estimated LO route
per core left the swings at 0.74 V (LO-I) and 0.60 V (LO-Q) at typical, below
figduo's 0.86 and 0.69 V. Shortening them by a further 13% and 15% gave 0.86
and 0.67 V.

With the mode change on the trapezoidal rule and the I/Q pair's ten runs
added, run 7 (`signoff run signoff/figduo.toml`) took 19 min 25 s for the
benches and 3 min 31 s for the faults. The mode change started 7.5 min in and
took 11 min of wall time at typical, and the pair's runs finished inside it.

CI on a clean clone of f415435 with an empty HOME took 27 min 53 s: 23 min
28 s for the benches of signoff/figduo.toml, 4 min 3 s for its faults, and
the rest for the tools check, the tests, the layout and
signoff/figduo_core.toml. The benches took 4 min more than in run 7 (19 min
25 s). The mode change started 9 min in and took 785 s of wall time at
typical, against 7.5 min and 660 s in run 7, and the last project runs
waited for free cores until it ended. Two ngspice runs of a deck check shared
one core with the CI run for about 6 minutes. The rest of the difference was
not traced.

### Mode change of the pair

`make iq-mode-change` at typical and slow_cold (`signoff sim` of
mode_change_iq, both corners at once, 24 min of wall time) gave these steps,
each the gain in the 10 ns window from 5 ns after the old path's enable falls
against the steady gain at the end of the mode:

| Corner | I, SHM step (dB) | I, FM step (dB) | Q, SHM step (dB) | Q, FM step (dB) | va at fm_en fall and before fm_en rise (mV) | vg1 at shm_en rise and before fm_en rise (mV) |
|---|---|---|---|---|---|---|
| typical | 0.018 | 0.057 | 0.029 | 0.018 | 884.7, 884.6 | 465.7, 465.0 |
| slow_cold | 0.008 | 0.019 | 0.025 | 0.009 | 921.6, 921.5 | 523.9, 523.9 |

The tied vg1 and va settle as they do in figduo (884 mV of va at typical in
both), so the controller's counts serve the pair as they are. These runs are
outside CI, and no row holds them.

## Settled operating point and the vg2 drop

The op bench used to start the LO at full amplitude and read x/y 10 to 12 ns
later, while the core output was still rising (0.27 V at 10 ns against 0.51 V
settled at slow_hot). With the LO ramped over 20 ns as in the conversion
benches, the lowest x/y at slow_hot dips to 0.146 V at 20 ns and settles
within 1 mV from about 38 ns (`signoff sim signoff/figduo.toml op --corner
slow_hot`, a 50 ns probe run of the bench). Read over 41-42 ns on the design
as it was, the figures at the five corners were:

| Corner | vdd - vg2 (V) | Lowest x/y, settled (V) | Lowest x/y, 10-12 ns (V), run 7 |
|---|---|---|---|
| typical | 0.315 | 0.191 | 0.175 |
| slow_cold | 0.158 | 0.188 | 0.157 |
| slow_hot | 0.151 | 0.221 | 0.152 |
| fast_cold | 0.492 | 0.168 | 0.168 |
| fast_hot | 0.503 | 0.185 | 0.163 |

The unsettled bench had read x/y up to 69 mV low, so the x/y rows had far
more margin at the hot corners than the attempts in "Lowest x/y node below
0.15 V" assumed. The half-rsil drop of attempt 4 there was chosen against
the unsettled figure. vdd - vg2 is a DC figure and was real.

### Reference current range

The benches now take the reference current from the deck parameter iref
(bench/surroundings.inc). On the design as it was, `signoff sim
signoff/figduo.toml op --at iref=45u,55u` at the five corners gave vdd - vg2
of 0.133 V at slow_cold and 0.130 V at slow_hot with 55 uA, and the lowest
x/y 0.156 V at fast_cold with 45 uA. The drop was 100 uA through 3 kohm of
rppd and rsil, so it moved 25 to 30 mV for every 5 uA of reference, on top of
the replica's own 8 to 10 mV.

The drop is now a device. Xdrop is stacked under the top-quad replica with its
gate on the replica's drain, so it runs in triode as a self-cascode. Its drop
scales with the replica's overdrive and moves about half as much with the
reference. It rises with temperature, as the rsil half of the old drop did,
and it has no resistor corner, which is what left x/y short at slow_cold_bcs
in the crossings. The replica went from 8 to 6 um (16.7 uA/um), which raised
vg2 at the fast corners, where x/y is lowest, against the slow ones, where
vdd - vg2 is tightest.

The sizes were chosen from DC runs of 172 bias variants (replica 4 to 12 um,
Xdrop 0.8 to 3 um at L 0.13 to 0.5 um) at the five corners and three
currents, a scratch deck of the bias block alone. Each variant's lowest x/y
was estimated as the old x/y plus its change in vg2, because the top quad is
a source follower. The best worst figure over both rows was 0.161 V (a 5 um
replica in one finger). The 6 um replica in three 2 um fingers, like the
quad's, read 0.160 V and was kept. The op bench then gave, at 45 / 50 /
55 uA (vdd - vg2 and lowest x/y in V, old design and then new, read over
41-42 ns of a run with the LO ramped over 20 ns):

| Corner | 45 uA | 50 uA | 55 uA |
|---|---|---|---|
| typical | 0.351 / 0.176, 0.362 / 0.171 | 0.315 / 0.191, 0.342 / 0.178 | 0.281 / 0.206, 0.324 / 0.184 |
| slow_cold | 0.188 / 0.176, 0.192 / 0.174 | 0.158 / 0.188, 0.176 / 0.179 | 0.133 / 0.198, 0.160 / 0.183 |
| slow_hot | 0.181 / 0.209, 0.202 / 0.198 | 0.151 / 0.221, 0.182 / 0.205 | 0.130 / 0.229, 0.165 / 0.210 |
| fast_cold | 0.524 / 0.156, 0.515 / 0.160 | 0.492 / 0.168, 0.497 / 0.166 | 0.462 / 0.181, 0.480 / 0.172 |
| fast_hot | 0.541 / 0.171, 0.533 / 0.174 | 0.503 / 0.185, 0.511 / 0.182 | 0.465 / 0.200, 0.490 / 0.190 |

vg2 is 27 mV lower at typical (0.858 V against 0.885 V). The worst figure of
both rows over the 15 cases rose from 0.130 V to 0.160 V.

### Length and integration of the op bench

The op bench runs at 45, 50 and 55 uA at every corner. With a 5 ns LO ramp
the levels at slow_hot settle within 0.3 mV by 32 ns, against 38 ns with the
20 ns ramp, so op runs 36 ns and reads over 35-36 ns. It stays on gear at
reltol 1e-4 and 1 ps, as before. On the trapezoidal rule at reltol 1e-3 the
lowest x/y read 0.75 mV above gear (slow_cold, 42 ns deck), at a 1 ps step as
at 2 ps. At reltol 1e-4 and 2 ps it read within 0.05 mV there, but on the
36 ns deck with the LO path drawn short it read x/y up to 0.71 mV and the gate
peak up to 1.0 mV from gear over the five corners (`signoff sim` of op and of
a gear copy, iref 50 uA), above the 0.5 mV that a move needs. A 4 ps step read
the gate peak 3.6 mV low, because the peak falls between steps.

Reading the nominal levels inside conv_shm was tried, to save five op runs.
On the trapezoidal rule at reltol 1e-3, which holds its gain within 0.02 dB,
conv_shm read the lowest x/y 0.94 mV below gear at 1e-4 and 1 ps at
slow_cold (0.1753 against 0.1763 V). At reltol 1e-4 it read within 0.08 mV
but took 146 against 83 CPU s. The levels stayed in op.

## Known-answer tests

Every measure of figduo/post.py is held against a signal whose answer is
known, in tests/test_measure.py. tests/cases/make_cases.py writes the inputs
into pytest's temporary folder at each run, in the layout that the benches
write: four plots in one raw file for each of the eight loop states, one
single-point AC plot for each balun frequency, and transients with uneven
steps near 1 ps. Where a measure picks a worst, the cases hold unequal values
in both orders. Each measure is also given a missing file, a missing vector
and a truncated raw, and it must then fail and print no figure.

| Measure | Known answer |
|---|---|
| loop, as loop_tia and loop_cm write it | Forward gain of 160 to 240 with poles at 2 MHz and 0.7 to 8 GHz, driving 3 kohm and 0.2 pF from 1 kohm. The margin is read from the exact loaded loop gain at its last unity crossing: 57.8 deg in the worst state, 75.5 deg in the best, with the worst state first in one set and last in the other. The transimpedance, the loop gain at 100 MHz and the core current differ in every state. |
| supply | 5.80 mA and 4.60 mA at 1.2 V under LO ripple, 9 mA before the window, less the 50 uA reference: 6.900 mW in both orders |
| leakage | 0.8 mV of 24 GHz across the source resistor, under a 2 mV 24 GHz tone on both of its nodes and 1.6 mV before the window: -51.94 dBm into 50 ohm, 3.01 dB less into 100 ohm |
| op | vg1 0.62 V, vg2 0.95 V under 4 mV of 2LO, x and y lowest at 0.21 and 0.22 V and the two LO-Q peaks at 1.25 and 1.23 V, each pair in both orders, with an unsettled first nanosecond |
| passives | Balun losses of 1.2, 0.8, 1.5 and 1.9 dB into 280 ohm under a common-mode part, LO-I 0.92 V and LO-Q 0.71 V with a larger first nanosecond |
| conversion and iq | A dead IF (LO and 2LO without the IF tone), flat loads, and one side's sign swapped must fail |

Each slip below was made as a one-line change on a scratch copy of figduo/
and tests/, and `python3 -m pytest -q tests` was run there. None was
committed.

| Slip | Caught by |
|---|---|
| Current ratio flipped (load over driver current) | test_loop_of_known_margin_takes_the_worst_state |
| Current ratio of the wrong sign | test_loop_of_known_margin_takes_the_worst_state |
| Voltage ratio taken as the loop gain | test_loop_of_known_margin_takes_the_worst_state |
| Sign of the 1 in the double-injection formula | test_loop_of_known_margin_takes_the_worst_state, test_double_injection_recovers_known_loop |
| Highest margin printed in place of the lowest | test_loop_of_known_margin_takes_the_worst_state |
| Highest transimpedance or loop gain at 100 MHz in place of the lowest | test_loop_of_known_margin_takes_the_worst_state |
| Core current of shm 0 in place of shm 45 | test_loop_of_known_margin_takes_the_worst_state |
| Lower supply power in place of the higher | test_supply_takes_the_larger_power_in_both_orders |
| Reference branch not subtracted, current of the wrong sign, mean over the whole run | test_supply_takes_the_larger_power_in_both_orders |
| Twice rs, or v(rf) alone in place of the voltage across the source resistor | test_leakage_of_known_tone |
| Leakage over the whole run | test_leakage_of_known_tone |
| Tone power over R in place of 2R | test_leakage_of_known_tone, test_lo_and_2lo_take_the_worse_load_in_both_orders |
| Tone amplitude without its factor of 2 | seven tests, test_leakage_of_known_tone among them |
| Mean in place of the lowest vdd - vg2 | test_operating_point_of_known_levels_in_both_orders |
| Higher of x and y, lower of the LO-Q peaks, levels over the whole run | test_operating_point_of_known_levels_in_both_orders |
| Available power with 4 in place of 8, one balun side alone, the load taken as half, swing over the whole run, LO-I and LO-Q swapped | test_passives_of_known_loss_and_swing |
| No check of the differential IF tone | test_if_tone_of_zero_power_fails_the_conversion_post, test_dead_or_flat_channel_fails_the_pair_post, test_swapped_side_reads_as_common_mode |
| No check of a flat waveform | test_flat_if_fails_the_conversion_post, test_dead_or_flat_channel_fails_the_pair_post |
| Power floored at 1e-30 W again | test_zero_power_has_no_level |
| The pair's gains printed as they are computed | test_dead_or_flat_channel_fails_the_pair_post |

Seven slips in the measures of the model and the conversion passed every
test of release 1.0. Each was made again as a one-line change in the working
tree, `python3 -m pytest -q -x tests` was run, and the line was restored. The
return-loss slip was added with its measure. Every one now fails a test.

| Slip | Caught by |
|---|---|
| abs() dropped from the model's gain error, so a model 3 dB below the transistors reads -3 dB | test_gain_error_is_a_magnitude_in_both_orders |
| RF level of the model bench at -30 dBm | test_transistor_gain_of_known_tone_at_the_specified_rf_level |
| Transistor gain read over the window before the last one | test_transistor_gain_of_known_tone_at_the_specified_rf_level (9 mV, then 10 mV a side) |
| settle_db printed as 0 | test_settling_of_a_drifting_if_tone |
| Noise figure with the signal band alone | test_noise_figure_of_a_resistor_matched_to_both_sidebands (F = 2 from a resistor of R_L times the gain) |
| Noise figure with the image counted twice | test_noise_figure_of_a_resistor_matched_to_both_sidebands |
| steady_tone_dbm without its factor of 2 | test_steady_tone_of_known_amplitude |
| Reflection from the port voltage over the source voltage, without the factor of 2 | test_return_loss_of_known_ports, test_reflection_sign_and_factor_of_two |

### Dead IF

The conversion post used to floor a power of zero at 1e-30 W, so a flat IF
read -300 dB of gain and -270 dBm of LO and 2LO, and four of the conversion
bench's five rows passed. Now a power of zero has no level in dB or dBm and
fails, a waveform that is flat over its window carries no tone and fails,
and a differential IF tone below 1 uV fails as a dead IF. 1 uV is ngspice's
default vntol, below which a transient does not resolve a voltage, and at
-40 dBm of available RF it stands for -67 dB of gain, far below any gain that
a row judges. The same holds for the pair, whose post now prints its figures
only once all of them are computed. With one side's sign swapped, both loads
carry the IF in phase, so the conversion post now fails on that case too.

The changed posts were run on the transistors with `signoff sim
signoff/figduo.toml conv_fm power op passives lo2_leak --corner typical
--samples 2 -j 2` (extracted core), and every row that they feed was met:
FM gain 8.66 dB, LO and 2LO at the IF -60.3 and -55.5 dBm, supply 6.97 mW,
vdd - vg2 0.316 V, lowest x/y 0.175 V, balun loss at most 1.84 dB (11 GHz),
LO swings 0.865 and 0.686 V, and 2LO at the RF port -70.2 and -65.7 dBm on
two mismatch samples.

## Model on the periodic steady state

The model of attempts 1 to 5 above read nine node harmonics from twelve frozen
phases, which resolve the fifth harmonic at most, and it characterised a grid of
every bottom phase against every top phase, of which the circuit visits one
point in twelve. Its frozen points also let x/y float where the top quad
carries little current. The model was rebuilt as a small-signal analysis about
the periodic steady state, as a PSS precedes a PAC:

1. A settled LO-only transient of the whole mixer (LO ramped over 5 ns, 36 ns,
   trapezoidal rule at reltol 1e-3 with a 1 ps step, a 0 V source into each
   core pin) gives every pin voltage and current and the x/y voltages over the
   last LO period. The run fails if a core pin still moves more than 1 mV in
   the last 1 ns.
2. At 32 phases of that period the core alone is held at the steady-state
   voltages of all 13 pins and both x/y nodes. The op gives the static
   currents, and one AC run per port gives the admittance matrix.
3. The surroundings (baluns, LO hybrid, routes, buffers, common-mode loop,
   bias, loads) are seen from the core's pins with the core taken out and each
   pin held at its mean, from 10 MHz to 200 GHz.
4. The conversion matrix of the docstring closes the core on its surroundings
   over seven node harmonics. It reads Fourier orders up to 14, and 32 phases
   resolve 15, and the model fails when the harmonics ask for more.

The linearised points are checked against the steady state: at every phase the
static current plus the displacement current C dv/dt must match the current
into each pin of the transient (zero at x and y) within 5 % of the largest pin
current. They miss by 3.0 to 3.7 % over the corners, mostly in the LO gate
currents, which are almost all displacement current (the static current alone
misses by the whole gate current). The admittance departs from G + j 2 pi f C
by at most 0.57 % up to 100 GHz. The noise runs hold x/y at the steady state
through 1 H, and the core sweep holds them with a DC current source carrying
the static current, so they still move with the sweep.

Convergence, at typical on one characterisation (`python3` on
model/characterise.py with the header and netlist of `signoff sim
signoff/figduo.toml model --corner typical`):

| Phases | Node harmonics | SHM gain (dB) | FM gain (dB) | NF estimate (dB) | IIP3 (dBm) |
|---|---|---|---|---|---|
| 32 | 2 | 0.962 | 8.909 | 18.67 | |
| 32 | 3 | 2.120 | 8.926 | 17.79 | |
| 32 | 4 | 1.933 | 8.897 | 17.99 | |
| 32 | 7 | 1.929 | 8.897 | 17.99 | 2.74 |
| 48 | 7 | 1.928 | 8.897 | 17.99 | 2.71 |
| 48 | 11 | 1.928 | 8.897 | 17.99 | 2.71 |

The test suite carries the converged case: a tanh(4 cos theta) bottom
commutation and tanh(4 sin theta) top commutation with an 8 ps x/y time
constant read 5.442 dB converged (4096 samples, 200 orders) and 5.441 dB in
the model at 32 phases. At 12 phases the model refuses nine harmonics, and the
two that it accepts read 4.34 dB.

The IIP3 fell from 5.03 to 2.74 dBm at typical with the rebuild, because the
core sweep now sits at the steady-state x/y and source voltages of each phase
instead of the floated levels. It stays above the -5 dBm row at both slow
corners.

### Feedthrough in the model

The model computes LO and 2LO at the IF loads and at the RF port from the
core's Norton current at each pin, the static current plus the displacement
current through the core's own extracted capacitance, which couples x more to
outp than to outn. The bench prints each beside the transistor figure of the
same corner: the LO and 2LO at the IF from its own conversion transient (the
deck of conv_shm), and at the RF port from its LO-only steady state, which is
the lo2_leak deck without the mismatch draw. The lo2_at_rf row itself stays on
the 20 mismatch samples of lo2_leak, which spread from -85.7 to -58.9 dBm at
typical in run 8.

### Model sweep at high LO power

`make model-sweep` on the rebuilt model failed two of its 18 runs, both at
slow_hot with the LO at 0 and +3 dBm: the model bench's steady state still
moved 2.7 and 6.6 mV in its last nanosecond. At +3 dBm the LO-on current pulls
vcm to 0.13 V, below the common-mode amplifier's 0.25 V reach, so the outputs
(0.40 V) and x/y drift on while the loop has no range left. The model is
built only on a settled steady state, so those points stay failed in Model
sweep. The specification's LO is -3 dBm, where every corner settles.

## Noise figure estimate

The noise figure estimate is the phase-averaged output noise at 100 MHz over
the conversion gain from the source in both sidebands, so each dB of SHM gain
lowers it by nearly 1 dB. On the rebuilt model it misses its 20 dB stretch
row at slow_hot only (20.72 dB, model bench at slow_hot). A .noise
run at the first frozen phase of the slow_hot model bench, with the
contribution of every device, put about 42 % of the output noise in the two
PMOS loads, about 40 % in the bottom-quad devices that conduct at that phase,
9 % in the buffers and 3 % in the RF balun. The PMOS load noise falls with its
gm, which a narrower load can lower only until vcm meets the common-mode
amplifier's lower reach (0.25 V). Two attempts narrowed the loads on the
extracted netlist at slow_hot (`model/characterise.py` on a copy of the corner's
netlist, no re-layout):

| Attempt | PMOS loads | vcm (V) | NF estimate (dB) | SHM gain (dB) |
|---|---|---|---|---|
| drawn | 22 fingers of 4 um | 0.327 | 20.72 | -0.735 |
| 1 | 19 fingers | 0.299 | 20.61 | -0.760 |
| 2 | 16 fingers | 0.265 | 20.50 | -0.808 |

Neither reaches 20 dB, and the second leaves 15 mV to the amplifier's reach.
The rest of the noise is the bottom quad, whose gm sets the gain, so the other
lever is more SHM gain at slow_hot, which the LO tunes of "LO path drawn short"
could not give without taking x/y under 0.15 V. The row stays a stretch miss.

## Balun with a flat Q

Each winding of the RF balun carried a series R alone, set for Q 10 at
17 GHz, so its Q ran from 6.5 at 11 GHz to 14.7 at 25 GHz. The specification
gives the balun as a lumped model of Q 10 over 11 to 25 GHz, and the loss
rows at 24.1 and 25 GHz were met on the higher Q. Each winding now carries a
series R and a parallel R across its L, with 1/Q = Rs/(omega L) + omega L/Rp.
The values are solved on the exact network for Q 10.02 at 11 and 25 GHz,
which leaves 10.87 at 17 GHz. The RF quadrature hybrid had the same
series-only windings and was given the same Q.

The passives bench now measures each model's windings on their own. A copy
of each model is driven through 50 ohm with every coupling altered to zero,
so each winding is a plain two-terminal branch, and its Q is read from the
node voltages at its ends and between its L and its series R. The figures
below come from `signoff sim signoff/figduo.toml passives` at the five
corners (lumped models). The Q does not move with the corner.

| Model | Frequencies | Q before | Q after |
|---|---|---|---|
| figduo_rfbalun | 11, 17, 25 GHz | 6.47, 10.00, 14.71 | 10.02, 10.87, 10.02 |
| figduo_rfquad | 12.1, 24.1 GHz | 7.10, 14.28 | 10.36, 10.16 |
| figduo_lohybrid | 12 GHz | 9.99 to 10.02 | 9.99 to 10.02 (not changed) |

The LO hybrid's series resistors are rounded values for Q 10 at 12 GHz. LA1
and LA2 read 9.989, LB1 and LB2 9.998 and LPI 9.987, so three of its
windings lie just under 10. Its Q is printed (lohybrid_q_min and
lohybrid_q_max) and no row holds it.

### Balun loss

The worst corner of each loss row, from `signoff sim signoff/figduo.toml
passives` at the five corners (lumped balun, quad stand-in):

| Row | Before | After |
|---|---|---|
| balun_loss_11g | 1.94 dB, fast_cold | 1.78 dB, fast_cold |
| balun_loss_12g1 | 1.63 dB, fast_cold | 1.53 dB, fast_cold |
| balun_loss_24g1 | 1.71 dB, slow_hot | 1.64 dB, slow_hot |
| balun_loss_25g | 1.83 dB, slow_hot | 1.74 dB, slow_hot |

The loss falls at every frequency, at 24.1 and 25 GHz too where the Q falls
from 14 to 10. The series R carries the load current and the parallel R only
sees the winding voltage, so at equal Q the new split loses less into the
280 ohm stand-in. A series R alone for Q 10 at each frequency reads 2.08 dB
at 24.1 GHz and 2.24 dB at 25 GHz at cap_wcs (ngspice AC of the balun alone
into the passives stand-in). The rows therefore depend on how the model
splits its loss between series and parallel R, and this model states that
split in its file.

| Attempt | Change | Worst 11 GHz | Worst 25 GHz | Run |
|---|---|---|---|---|
| 1 | flat Q, L, K and the 6.4 um input capacitor kept | 1.78 dB (bcs) | 1.74 dB (wcs) | `signoff sim ... passives` at the five corners |
| 2 | input capacitor 6.0, 6.2 and 6.6 um | 1.82, 1.80 and 1.76 dB | 1.64, 1.69 and 1.80 dB | ngspice AC of the balun alone into the passives stand-in at cap_typ, cap_wcs and cap_bcs |

With the input capacitor at 6.4 um the two band edges lie within 0.04 dB of
each other, so the balun stays centred and attempt 1 is kept.

### RF quadrature hybrid

With a flat Q the lines no longer lose more in one band than in the other,
and the trim and resonator that corrected that turned the pair's phase error
the wrong way. The AC figures come from ngspice AC of figduo_rfquad with a
figduo_rfbalun on each output into the passives stand-in, at cap_typ, cap_wcs
and cap_bcs. The transistor figures come from `signoff sim
signoff/figduo.toml conv_iq_shm` and `conv_iq_fm` at the five corners
(extracted cores).

| Attempt | Hybrid | Phase error, 12.1 GHz | Phase error, 24.1 GHz | Q against I |
|---|---|---|---|---|
| 0 | series R only (before), AC | -2.74 to +2.81 deg | -1.71 to +2.99 deg | -0.63 to +0.73 dB |
| 1 | flat Q, every other value kept, AC | -0.70 to +4.13 deg | +5.98 to +8.74 deg | -0.55 to +0.88 dB |
| 2 | flat Q, no resonator, 20 pH trim, AC | +0.09 to +3.89 deg | -2.50 to +2.23 deg | -0.55 to +0.95 dB |
| 3 | as 2, line and trim searched (quarter wave at 19.0 GHz, coupling 0.762, 17.3 pH trim), AC | -0.08 to +3.61 deg | -3.61 to +1.39 deg | -0.71 to +0.72 dB |
| 4 | flat Q, quarter wave at 17.8 GHz, coupling 0.764, 13.7 pH trim, 57.3 pH and 36.4 um resonator, AC | -2.14 to +2.16 deg | -2.15 to +2.00 deg | -0.43 to +0.29 dB |
| 4 | the same on transistors (FM at 12.1 GHz, SHM at 24.1 GHz) | -1.92 to +2.65 deg | -2.13 to +1.72 deg | -0.32 to +0.27 dB |

Attempts 3 and 4 were found by a Nelder-Mead search over the AC figures.
Attempt 4 is kept. Before this change the pair read SHM -2.03 to +2.47 deg
and -0.64 to -0.31 dB, FM -2.58 to +3.89 deg and +0.22 to +0.72 dB (I/Q pair,
attempt 5). Every pair row holds at the five corners:

| Corner | SHM phase (deg) | SHM Q/I (dB) | FM phase (deg) | FM Q/I (dB) |
|---|---|---|---|---|
| typical | +0.11 | -0.12 | -0.03 | -0.13 |
| slow_cold | -1.85 | +0.15 | +2.37 | -0.32 |
| slow_hot | -2.13 | +0.16 | +2.65 | -0.31 |
| fast_cold | +1.50 | -0.31 | -1.51 | +0.27 |
| fast_hot | +1.72 | -0.28 | -1.92 | +0.23 |

### Conversion gain

`signoff sim signoff/figduo.toml conv_shm` and `conv_fm` at typical and
slow_hot (extracted core), before and after the new balun:

| Bench | Corner | Before | After | Change |
|---|---|---|---|---|
| conv_shm | typical | 0.909 dB | 1.255 dB | +0.35 dB |
| conv_shm | slow_hot | -1.692 dB | -1.455 dB | +0.24 dB |
| conv_fm | typical | 8.659 dB | 8.832 dB | +0.17 dB |
| conv_fm | slow_hot | 7.346 dB | 7.408 dB | +0.06 dB |

The subharmonic gain rises by more than the 0.07 dB that the stand-in's loss
at 24.1 GHz gives, because the core's LO-on input is not the stand-in's
280 ohm.

The model bench (`signoff sim signoff/figduo.toml model` at the five
corners) follows the new balun as well. Its SHM IIP3 reads 5.24 dBm at
slow_cold and 2.63 dBm at slow_hot (5.3 and 2.65 dBm in run 7), and the noise
figure estimate 17.0 to 20.3 dB (17.2 to 20.4 dB). The model's distance from
the transistors grows at slow_cold, from 1.12 to 1.30 dB, because the
transistor gain rises by 0.34 dB there and the model's by 0.17 dB. It reads
0.37, 0.57, 0.52 and 0.56 dB at typical, slow_hot, fast_cold and fast_hot.

## Merged extraction

Magic's extraction holds the core finger by finger, 138 transistors where the
schematic has 12, and that was most of the CPU time of every bench on the
extracted core. An earlier merge summed the junction areas of a device's
fingers into one multi-finger device and moved conv_shm by 2.7 dB, because
the kit takes given areas as they are, with no adjustment for ng (Length of a
whole run).

layout/merge_fingers.py merges only fingers that are the same device: the
same nets (drain and source in either order), the same width, length and
junction areas. Each group becomes one instance with m= its count, which the
kit passes to the model as its multiplier, so the merged netlist is exactly
the extracted circuit. A finger whose source area is 0 keeps its
orientation, because the kit then computes both areas itself. The 138
fingers become 36 devices. `make extracted` writes the merged netlist from
`signoff extract signoff/figduo_core.toml figduo_core`, and signoff/figduo.toml
gives it to signoff as the core's extracted netlist. The drawn core's own
configuration still signs off Magic's netlist. `make layout` builds only the
GDS, because `signoff extract` refuses a layout that does not match its
schematic, and the planted crossed-drains fault must reach LVS.

| Check | Result | Run |
|---|---|---|
| 8 bottom-quad fingers against one device with m=8, and 4 load fingers against m=4: drain current, drain and gate currents with the gate or the drain driven at 12 and 24 GHz | largest difference 2.8e-9 % (slow_cold) | `signoff sim signoff/figduo.toml finger_merge --corner typical,slow_cold,fast_hot` |
| conv_shm at typical and slow_cold, fingers against merged | 1.3752 and -0.12537 dB in both, and every other figure the same to five digits | `signoff sim` of conv_shm with and without the merged netlist |
| conv_shm CPU time | 40 s a corner merged, 84 s finger by finger (trapezoidal rule, 2 ps) | the same runs |

The project row finger_merge holds the device check at every corner (at most
1%). It simulates kit devices with and without m=, so it shows the merge on
the kit's models, not a figure of the extracted core.

### Mismatch of a merged group

The merged netlist is pessimistic in a mismatch run. A merged group draws its
threshold and mobility shifts once, scaled by the kit with 1/sqrt(m w l), so
their spread is that of its single fingers. The kit's length draw (2 nm) and
width draw (4 nm) are not scaled with m, so one merged group shares one
length draw where its fingers would draw one each. On a 0.13 um channel that
term is large: a 150-copy deck at 0.13 um reads 4.84 % of current sigma for
one device with m=8 against 3.41 % for eight separate fingers. The mismatch
benches (lo2_leak and buffer_offset_mismatch) run on the merged netlist and
carry that pessimism, up to about 3 dB on the 2LO at the RF port. They are
not rerun finger by finger, because that doubles their CPU time. The model's
mismatch prediction draws one set per merged instance, as lo2_leak does, so
the two are compared on the same statistics (2LO at the RF port under
mismatch, below).

## Integration of the transient benches

Each transient bench was run at the five corners on the design of commit
3028dd7, before the balun, bias and LO-path changes above, once as it stood
(gear at reltol 1e-4, the step given in each deck) and once on the
trapezoidal rule at reltol 1e-3 with a 2 ps step where the deck had 1 ps.
Both runs were `signoff sim signoff/figduo.toml BENCH --corner
typical,slow_cold,slow_hot,fast_cold,fast_hot`, lo2_leak with its first five
mismatch samples at each corner. A bench moved only where every figure
agreed: gains and losses within 0.02 dB, tones 40 dB or more below the IF
within 0.1 dB, levels within 0.5 mV, times within 1 ns, powers and currents
within 0.5%.

| Bench | Largest difference, trapezoidal minus gear (corner) | Moved |
|---|---|---|
| conv_shm | gain +0.0077 dB (slow_cold), LO at the IF +0.038 dB, 2LO at the IF -0.055 dB, buffer offset +0.017 mV | yes |
| conv_fm | gain +0.010 dB (fast_cold), 2LO at the IF -0.083 dB (slow_cold), buffer offset +0.018 mV | yes |
| model, transistor reference | the same deck as conv_shm | yes, with conv_shm |
| startup | settling -0.02 ns (slow_cold), buffer offset 0 | yes |
| power (2 ps already) | supply +0.073 mW of 7.4 mW, 1.0% (fast_cold) | no |
| power_down (2 ps already) | vdd current +0.031 uA of 2.41 uA, 1.3% (fast_hot) | no |
| power_down_iq (2 ps already) | vdd current +0.10 uA of 4.82 uA, 2.1% (fast_hot) | no |
| passives | LO-Q swing -0.57 mV (slow_hot), balun loss 0 (AC) | no |
| lo2_leak | 2LO at the RF port 0.104 dB (slow_hot, sample 1), 0.073 dB at typical | no |
| op, settled (new deck) | trapezoidal at 1e-4 and 2 ps against gear at 1e-4 and 1 ps: lowest x/y -0.71 mV (typical), gate peak +1.0 mV (fast_cold) | no |

The mode change (4 ps) and the pair's benches (2 ps) were already on the
trapezoidal rule at reltol 1e-3. The frozen-phase benches (loop_tia, loop_cm
are AC, core_dc a 6 ns run at 10 ps) were left as they are.

## Port match

The conversion benches read the large-signal reflection at rf (at the RF
carrier) and at lo (at 12 GHz) from each port's voltage and the voltage of
its 50 ohm source in the run that they already make: Gamma = (2 V - V_s) /
V_s over the last 10 ns window. At typical the RF port read |Gamma| 0.353 at
-110 deg in SHM (9.0 dB of return loss, 32-24j ohm) and 0.237 at +59 deg in
FM (12.5 dB, 58+25j ohm), against the 10 dB rows. The series resistance lies
near 50 ohm in both bands (32 and 58 ohm, 13.2 and 22.6 dB of return loss
once the reactance is cancelled), so only the series reactance had to change,
capacitive at 24.1 GHz and inductive at 12.1 GHz. A series LC ahead of the
balun's primary (0.323 nH with the balun's flat-Q resistors, and a 265 fF
cap_cmim, resonant at 17.2 GHz) adds -25 ohm at 12.1 GHz and +24 ohm at
24.1 GHz and passes the band centre. At 24.1 GHz its inductor (4.9 ohm of
loss in series with 32 ohm) dissipates 13 %, 0.61 dB, and the better match
gives back 0.47 dB, so the SHM gain falls by about 0.14 dB by hand and by
0.21 dB in the run at typical.

| Figure, after the series LC | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| RF return loss, SHM (dB) | 16.4 | 15.2 | 14.6 | 17.2 | 17.4 |
| RF return loss, FM (dB) | 20.1 | 15.0 | 13.4 | 20.6 | 20.4 |
| SHM gain (dB), 1.87 / 0.24 / -0.83 / 1.88 / 0.11 before | 1.66 | 0.09 | -0.85 | 1.55 | -0.09 |
| FM gain (dB), 8.90 / 6.87 / 7.48 / 8.13 / 8.09 before | 8.87 | 6.84 | 7.55 | 7.99 | 8.15 |
| Highest balun loss, 11 to 25 GHz (dB) | 1.59 | 1.76 | 1.76 | 1.47 | 1.47 |

Runs: `signoff sim signoff/figduo.toml conv_shm --corner typical` and
`--corner slow_hot,fast_cold,slow_cold,fast_hot`, the same for conv_fm, and
passives at the five corners, on the extracted core. The SHM spread over
the five corners is 2.51 dB (2.71 dB before). The balun's winding Q reads
10.01 to 10.87 with the new inductor among its windings. The I/Q pair's rows
hold on it (`signoff sim signoff/figduo.toml conv_iq_shm conv_iq_fm --corner
typical,slow_hot`): amplitude error 0.06 and 0.57 dB in SHM, -0.02 and
-0.18 dB in FM, phase error 0.53, 0.13, 0.13 and 1.87 deg.

The lo port still reflects |Gamma| 0.59 in SHM and 0.54 in FM at typical
(4.6 and 5.4 dB), 4.3 to 7.6 dB over the corners.

## Settled power and 2LO leakage

power and lo2_leak started the LO at full amplitude and read before the core
had settled: power read 7.06 mW over 20-30 ns, and lo2_leak read its 2LO over
10-12 ns, about 1 dB below the settled figure. Both now ramp the LO over 5 ns.
power reads the last 10 ns of 40 ns and lo2_leak the last 2 ns of 30 ns.

| Figure, typical | Before | Settled | Run |
|---|---|---|---|
| Supply power | 7.06 mW | 7.20 mW | `signoff sim signoff/figduo.toml power --corner typical` |
| 2LO at the RF port, worst of 20 samples | -58.9 dBm (run 10) | -54.65 dBm (sample 12) | `signoff sim signoff/figduo.toml lo2_leak --corner typical -j 3` |

The settled lo2_leak also carries the balun's new match at 24 GHz. Its 20
samples took 16.1 CPU minutes on a loaded machine.

## 2LO at the RF port under mismatch

The model's LO and 2LO feedthrough figures start from the settled LO-only
transistor run, so they re-derive that run and predict nothing; they are now
named *_steady_dbm. The prediction is made from sensitivities instead (model
docstring, equation 13). The block run bottom_mismatch holds each of the 8
merged bottom-quad instances of the extracted core at its steady-state
terminal voltages at the 32 phases and steps delvto by 1 mV, factuo by 1 %,
l by 1 nm and w by 4 nm, each on every instance at once, which is exact
because the terminals are held. The kit's mismatch section gives the spread
of each (3.9 mV and 0.5 % over sqrt(m w l), 2 nm of length, 4 nm of width).
The fixed-seed draws over 4000 sets of 20 give the median and the median
worst of 20.

| 2LO at the RF port, typical | Transistors, lo2_leak | Model | Difference |
|---|---|---|---|
| Median of 20 samples | -65.16 dBm | -65.54 dBm | -0.38 dB |
| Worst of 20 samples | -54.65 dBm | -55.89 dBm | -1.24 dB |
| Without mismatch | | -69.49 dBm (steady state re-derived) | |

Runs: `signoff sim signoff/figduo.toml model --corner typical` and
`signoff sim signoff/figduo.toml lo2_leak --corner typical -j 3`. The
prediction agrees within 3 dB on both figures, so the row
lo2_at_rf_predicted holds its worst at -38 dBm at typical. The bottom_mismatch
run adds 160 op points to the model bench, a few CPU seconds.

## LO window

The LO window was about 3 dB wide. At fast_cold, 0 dBm of LO put 1.545 V on
the top gates and took the lowest x/y to 0.126 V (`signoff sim
signoff/figduo.toml op --corner fast_cold --at alo=0.6317`, 55 uA). The LO
path now limits the LO-Q swing at the top-quad gates (figduo_lolimit), runs
LO-I lower with more lead, and drives LO-Q harder into the limiter. Every op
row holds from -6 to 0 dBm at every corner.

### Weighing the hybrid variants

The variants were weighed on scratch copies of the run deck that `signoff
sim` writes for passives. Each copy swaps in the hybrid and limiter under
test, switches the kit's cap parameters (cap_carea, cap_cpara) between bcs
and wcs with the corner's own devices, ramps the LO over 5 ns and reads the
last nanosecond of a 36 ns run (14 ns where only swings and the port are
read). The lowest x/y of the 36 ns runs agrees with the op bench within a
few millivolts. An AC model of the hybrid with linear gate loads (61.3 and
7 fF a LO-I line, 43.9 and 7 fF a LO-Q line, 12 kohm across each pair) and
the limiter's devices at their DC bias reproduced the transient swings of the
kept design within 3% and the phase within 5 deg. It was used to scan about
2000 variants of the secondaries, primaries and couplings.

Three findings set the design.

1. The lag of LO-Q behind LO-I sets the lowest x/y at 0 dBm far more than
   either swing. At fast_cold with 0 dBm, variants near 120 deg read 0.10 to
   0.12 V, and variants near 155 deg read 0.17 to 0.23 V at the same LO-I.
2. A MOS diode at the gates compresses the swing only a little. 3 dB more
   LO raised the swing by a factor of 1.21 to 1.40 (1.41 without a limit),
   because the devices that would clip harder load the lines with as much
   capacitance as the gates. NMOS diodes from the LO-I lines to vg1 did not
   limit LO-I even with its secondary at resonance (1.31 to 1.32).
3. In this hybrid the lag and the cap corner trade against each other. The
   phase beyond the coupler's 90 deg comes from detuned branches, and a
   detuned branch moves with the coupler's cap_cmim. In the AC scan at
   fast_cold, the variants with a lag of 145 to 170 deg, at least 0.7 V of
   LO-Q and 0.55 V of LO-I moved LO-Q by 11.6% or more between wcs and bcs
   (38 variants), while variants near 100 deg moved it by 0.02 to 3%.

Scratch runs at fast_cold, 50 uA. Swings are peak differential (V), the lag
is LO-Q behind LO-I at the gates (deg), and the x/y figures are at 0 dBm.

| Variant | LO-I / LO-Q, -3 dBm, bcs | LO-Q, -3 dBm, wcs | LO-Q change (%) | Lag (deg) | Peak, 0 dBm, bcs (V) | Lowest x/y, 0 dBm, bcs / wcs (V) | LO port, bcs / wcs |
|---|---|---|---|---|---|---|---|
| release 1.0 | 0.842 / 1.045 | 0.731 | 30.0 | 148-159 | 1.526 | 0.115 / 0.091 (14 ns) | 0.51 / 0.59 |
| LO-Q primary 8 um, secondary 1.85 nH, no limiter | 0.646 / 1.418 | 1.221 | 13.9 | 112-113 | 1.798 | 0.137 / 0.094 (14 ns) | 0.01 / 0.29 |
| same, PMOS limiter 8 um on both pairs | 0.899 / 1.083 | 0.877 | 19.0 | 121-132 | 1.492 | 0.071 / 0.081 (14 ns) | 0.33 / 0.39 |
| LO-Q 8 um / 1.4 nH, LO-I 0.8 nH, PMOS 16 um on both pairs | 0.673 / 1.082 | 0.923 | 14.7 | 118-126 | 1.475 | 0.120 / 0.114 | 0.19 / 0.38 |
| release hybrid, NMOS 8 um from LO-I to vg1 | 0.908 / 1.028 | 0.726 | 29.4 | 141-153 | 1.506 | 0.088 / 0.085 | 0.49 / 0.54 |
| LO-I secondary 1.4 nH, NMOS 16 um from LO-I to vg1 | 0.994 / 0.789 | 0.646 | 18.1 | 99-101 | 1.401 | 0.088 / 0.097 (14 ns) | 0.16 / 0.16 |
| LO-Q 8 um / 1.4 nH, LO-I 0.8 nH, PMOS 24 um on LO-Q | 0.569 / 0.943 | 0.756 | 19.8 | 151-159 | 1.409 | 0.214 / 0.166 | 0.41 / 0.60 |
| kept: as above with LO-I 0.85 nH | 0.618 / 0.943 | 0.755 | 20.0 | 148-157 | 1.407 | 0.186 / 0.145 | 0.41 / 0.59 |
| kept, and NMOS 8 um from LO-I to vg1 | 0.666 / 0.942 | 0.754 | 20.0 | 144-154 | 1.404 | 0.158 / 0.128 | 0.41 / 0.57 |

The kept design gives up the LO-I swing budget of 0.62 V at fast_hot
(0.611 V, row 0.6 V) and the LO-I swing of release 1.0 (0.83 V at typical
against 0.64 V now), which costs SHM gain, and it misses the cap-corner row
and the return-loss rows below.

### Kept LO path

| Part | Release 1.0 | Now | Reason |
|---|---|---|---|
| LO-I secondary halves | 1.02 nH | 0.85 nH | lower LO-I with more lead, for x/y at 0 dBm |
| LO-Q secondary halves | 2.1 nH | 1.4 nH | tuned with the limiter's load, LO-Q about 155 deg behind LO-I |
| LO-Q primary capacitor | 16.6 um cap_cmim | 8 um | less of the LO-Q tuning on the cap corner |
| figduo_lolimit | none | four 24 um PMOS diodes, anti-parallel from each LO-Q line to va | holds the gate peak at 0 dBm |

`signoff sim signoff/figduo.toml op` at the five corners (30 runs, every op
row) gave these figures. The -3 dBm figures of release 1.0 are from
"Settled operating point and the vg2 drop" above.

| Corner | Lowest x/y, -3 dBm, 45 uA, release 1.0 / now (V) | Lowest x/y, 0 dBm, 45 / 55 uA (V) | Gate peak, 0 dBm, 45 / 55 uA (V) | vdd - vg2, 0 dBm, 55 uA (V) | Lowest x/y, -6 dBm, 50 uA (V) |
|---|---|---|---|---|---|
| typical | 0.176 / 0.266 | 0.194 / 0.204 | 1.401 / 1.435 | 0.324 | 0.309 |
| slow_cold | 0.176 / 0.252 | 0.179 / 0.183 | 1.436 / 1.463 | 0.160 | 0.296 |
| slow_hot | 0.209 / 0.276 | 0.212 / 0.220 | 1.396 / 1.429 | 0.165 | 0.316 |
| fast_cold | 0.156 / 0.260 | 0.182 / 0.191 | 1.391 / 1.423 | 0.480 | 0.304 |
| fast_hot | 0.171 / 0.265 | 0.203 / 0.217 | 1.324 / 1.365 | 0.490 | 0.310 |

The highest gate peak at 0 dBm is now at slow_cold (1.463 V with 55 uA),
where va is highest (0.92 V), and the lowest x/y at 0 dBm is 0.179 V there.
The swing and the port from `signoff sim signoff/figduo.toml passives` at
the five corners:

| Corner | LO-I (V) | LO-Q (V) | LO-Q, bcs / wcs caps (V) | Change (%) | Return loss, SHM / FM (dB) | Lag (deg) |
|---|---|---|---|---|---|---|
| typical | 0.640 | 0.866 | 0.970 / 0.770 | 20.7 | 5.5 / 6.6 | 155.7 |
| slow_cold | 0.640 | 0.786 | 1.024 / 0.786 | 23.3 | 4.7 / 5.4 | 149.6 |
| slow_hot | 0.638 | 0.750 | 0.959 / 0.750 | 21.8 | 4.4 / 5.2 | 152.0 |
| fast_cold | 0.618 | 0.943 | 0.943 / 0.754 | 20.1 | 7.7 / 10.0 | 157.3 |
| fast_hot | 0.611 | 0.861 | 0.861 / 0.708 | 17.8 | 7.7 / 9.7 | 156.9 |


Every passives row but three holds. The LO-Q cap change and the LO port
return loss are missed at every corner, and they are listed in
signoff/pending with the attempts below.

### LO-Q change between the cap corners

The passives bench now reads LO-Q at cap bcs and at cap wcs with the
corner's own transistors and resistors. The deck sets the kit's two cap
parameters (cap_carea 1.35e-15 and 1.65e-15 F/um2, cap_cpara 0.9 and 1.1, as
in cornerCAP.lib) with `alterparam` and reruns its 12 ns LO run, so no extra
corner is needed. The change is given in percent of the larger swing, which
reads 30% for release 1.0 at fast_cold (1.050 and 0.738 V in the review).

| Attempt | Change | LO-Q, bcs / wcs (V) | Cause | Run |
|---|---|---|---|---|
| 1. LO-Q primary 16.6 to 8 um, secondary 2.1 to 1.85 nH, no limiter | 13.9% | 1.418 / 1.221 | near the branch's resonance, but the lag fell to 112 deg, and x/y at 0 dBm with it (0.094 V at wcs) | scratch, fast_cold, 14 ns |
| 2. as 1, LO-Q 1.4 nH, LO-I 0.8 nH, PMOS limiter 16 um on both pairs | 14.7% | 1.082 / 0.923 | the limiter clips bcs only a little harder than wcs, lag 118 to 126 deg, x/y at 0 dBm 0.114 V | scratch, fast_cold, 36 ns |
| 3. kept: LO-Q 8 um / 1.4 nH, LO-I 0.85 nH, PMOS limiter 24 um on LO-Q | 20.0% | 0.943 / 0.754 | a lag near 155 deg needs the LO-Q branch detuned, and the detuned branch follows the coupler's caps | scratch, fast_cold, 36 ns; passives at fast_cold |

The AC scan found no variant that meets both the 10% row and the x/y row at
0 dBm (finding 3 above). Two ways remain open. The 60 deg beyond the
coupler's 90 deg could come from a network without cap_cmim, for example a
coupler whose outputs are 150 deg apart, or the coupler's four capacitors
could be split so that part of each is a fixed MOS load. Neither was built.

### LO port return loss

The passives bench reads the LO port at -3 dBm in both modes from the 12 GHz
parts of v(lo) and of v(losrc), the source behind the 50 ohm resistor rlo:
I = (v(losrc) - v(lo))/50 and Gamma = (V - 50 I)/(V + 50 I). The scratch
runs read |Gamma| the same way.

| Attempt | |Gamma| at fast_cold, SHM, bcs / wcs | Cause | Run |
|---|---|---|---|
| 1. LO-Q primary 8 um, secondary 1.85 nH, no limiter | 0.01 / 0.29 | LO-Q branch near resonance reflects like LO-I, lag 112 deg | scratch, fast_cold, 14 ns |
| 2. LO-I secondary at its 1.4 nH resonance, NMOS 16 um from LO-I to vg1 | 0.16 / 0.16 | both branches near resonance, lag 99 to 101 deg, x/y at 0 dBm 0.088 V | scratch, fast_cold, 14 ns |
| 3. kept | 0.41 / 0.59 | the detuned LO-Q branch reflects far from LO-I, as in release 1.0 (0.51 / 0.59) | scratch, fast_cold, 14 ns; passives at the five corners |

The match and the x/y row at 0 dBm pull the same way as the cap corner and
the lag: every variant that matched the port had a lag near 100 deg. A
coupler with a wider output phase would free the balun tuning for the match.

### Crossings of the LO window

bench/crossings.toml now holds eight crossings: slow devices with bcs
passives and fast devices with wcs passives, each at 1.08 and 1.32 V and at
-40 and 105 C. `make crossings` runs the shortest bench of each block there,
then conv_shm at the five corners and the crossings, and prints the SHM gain
spread over all thirteen. The figures below are from `signoff sim
bench/crossings.toml conv_shm passives op --corner CROSSINGS -j 3 --out
build/crossings` at the eight crossings; startup, loop_tia, loop_cm and
power_down were not rerun there. The five corners are from the conversion
runs above.

| Crossing | SHM gain, -3 dBm (dB) | LO-I / LO-Q (V) | Lowest x/y, -3 dBm, 45 uA (V) | Gate peak, 0 dBm, 55 uA (V) | Lowest x/y, 0 dBm, 45 uA (V) |
|---|---|---|---|---|---|
| slow_cold_bcs | -4.14 | 0.591 / 1.019 | 0.336 | 1.582 | 0.259 |
| slow_hot_bcs | -4.42 | 0.592 / 0.955 | 0.336 | 1.532 | 0.274 |
| slow_cold_1v32_bcs | -1.35 | 0.589 / 1.033 | 0.355 | 1.609 | 0.276 |
| slow_hot_1v32_bcs | -2.46 | 0.590 / 0.966 | 0.357 | 1.563 | 0.294 |
| fast_cold_wcs | 2.73 | 0.658 / 0.755 | 0.202 | 1.334 | 0.135 |
| fast_hot_wcs | 0.73 | 0.654 / 0.710 | 0.224 | 1.290 | 0.165 |
| fast_cold_1v08_wcs | 1.85 | 0.657 / 0.754 | 0.194 | 1.315 | 0.127 |
| fast_hot_1v08_wcs | -0.03 | 0.654 / 0.705 | 0.215 | 1.271 | 0.157 |

At -3 dBm every crossing holds the x/y, vg2 and peak rows. The case that
release 1.0 missed, fast_cold_wcs with 45 uA, reads 0.202 V (0.146 V before),
so crossings_xy is met. The LO window does not hold at the crossings. At
0 dBm the top-gate peak reaches 1.609 V at slow_cold_1v32_bcs and the lowest
x/y falls to 0.127 V at fast_cold_1v08_wcs, and LO-I reads 0.589 V under
slow devices with bcs passives. The cause is the cap corner of the LO-Q
branch: bcs caps raise LO-Q by about 22% where va is highest, and wcs caps
lower it where x/y is lowest, as in the three attempts of "LO-Q change
between the cap corners". It is listed in signoff/pending as
crossings_lo_window.

The SHM gain over the five corners and the eight crossings spans
7.16 dB, from -4.42 dB at slow_hot_bcs to 2.73 dB at fast_cold_wcs
(`python3 -m figduo.spread` on the two runs' values.csv, the last step of
`make crossings`), against a budget of 4 dB. Release 1.0 read 5.9 dB over its five
corners and six crossings. The lower LO-I starves the bottom quad under slow
devices with bcs passives, where the bcs feedback resistor also lowers the
buffer's transimpedance. There the SHM gain at -6 dBm reads -8.03 dB at
slow_cold_bcs, 0.03 dB below the specification's limit (-7.44 dB at
slow_hot_bcs).

### Gain at the LO ends

`signoff sim signoff/figduo.toml conv_shm conv_fm` (each row at its own
corners, 18 runs) gave these gains in dB. Release 1.0 is run 10 of the
README (worst SHM -0.83 dB at slow_hot, worst FM 6.87 dB at slow_cold).

| Corner | SHM, -6 / -3 / 0 dBm | FM, -6 / -3 / 0 dBm |
|---|---|---|
| typical | -2.45 / 0.45 / 2.31 | 6.78 / 8.39 / 8.88 |
| slow_cold | - / -1.30 / - | - / 6.56 / - |
| slow_hot | -5.06 / -2.12 / -0.24 | 5.90 / 7.28 / 7.36 |
| fast_cold | - / 0.44 / - | - / 7.31 / - |
| fast_hot | - / -1.08 / - | - / 7.59 / - |

Every gain row holds at both LO ends, with 2.9 dB of margin on SHM at
-6 dBm and slow_hot. The SHM spread over the five corners is 2.57 dB
(2.71 dB in run 10). The lower LO-I costs 1.3 dB of worst SHM gain, and the
SHM gain still rises 0.8 dB per dB of LO at typical (4.8 dB from -6 to
0 dBm), so the switching is still short of drive. The FM buffer offset now
reads 2.92 mV at worst (typical), under 3% of its 100 mV row, and signoff
took it for a figure without its unit prefix; conv_fm lists it in
as_printed. All the 2LO and LO rows at the IF hold (2LO -52.9 dBm at worst,
fast_cold).

### Frozen LO phases on the built trajectory

bench/frozen.inc now holds LO-Q behind LO-I by the lag built at the gates,
156 deg (155.7 deg at typical in the passives run above), in place of
90 deg. `signoff sim signoff/figduo.toml loop_tia loop_cm --corner
typical,slow_cold` reads these margins.

| Corner | Buffer loop margin (deg) | Transimpedance (ohm) | Common-mode loop margin (deg) | Core at 45 deg (mA) |
|---|---|---|---|---|
| typical | 128.4 | 308 | 69.2 | 2.45 |
| slow_cold | 131.8 | 268 | 72.2 | 2.23 |

The core's own rows, on the same trajectory (`signoff sim
signoff/figduo_core.toml core_dc gate_load --corner typical,slow_cold`),
read a core current of 2.49 and 2.32 mA (1.2 to 2.8 mA), an output level of
0.506 and 0.505 V, and gate loads of 61.5 fF (loip) and 42.9 fF (loqp) at
typical with 0.14 and 0.32 fF of pair imbalance, all within their rows.
The other corners of these rows were not rerun.

`signoff sim signoff/figduo.toml power model --corner typical` runs with the
limiter in the model's block list. It reads 6.24 mW of supply power (7.06 mW
in run 10, from the lower LO-I), the model within 0.038 dB of the
transistors, a steady-state miss of 2.88% (row 5%), an IIP3 of 2.42 dBm and
a noise estimate of 18.9 dB. The model was not rerun at the other corners.

### Limiter wells

The limiter was built with each diode's n-well on its own source. At the
clip the partner diode's drain junction is then forward biased by the whole
line-to-va voltage (0.5 to 0.6 V), and in FM, with va at 0 V, each line takes
its well below the substrate on every LO cycle. The model carries the drain
junction, but not the vertical p+ / n-well / substrate device that injects
into the substrate, so no bench showed it (design review, LW-5). The wells
now sit on vdd. In FM every junction of the limiter is then reverse biased,
and in SHM only the clipping diode's source rises above its well, by at most
0.41 V (1.49 V of gate peak against 1.08 V at slow_cold, 0 dBm).

| Op row at 0 dBm, worst of the five corners | Wells on their sources | Wells on vdd |
|---|---|---|
| Top-gate peak | 1.463 V (slow_cold, 55 uA) | 1.490 V (slow_cold, 55 uA) |
| Lowest x/y | 0.179 V | 0.177 V (slow_cold, 45 uA) |
| vdd - vg2 | 0.156 V | 0.156 V (slow_cold, 55 uA) |

Run: `signoff sim signoff/figduo.toml op --corner
fast_cold,slow_cold,fast_hot,slow_hot,typical -j 8`. The -3 and -6 dBm op
rows also hold (x/y at least 0.258 and 0.303 V). The peak keeps 10 mV of
margin at slow_cold.

### LO-I after the limiter's wells moved

With the limiter's wells on vdd, the whole run 11 (`make signoff` on commit
29378b2) read LO-I at 0.598 V (fast_cold) and 0.589 V (fast_hot) at -3 dBm,
against the 0.6 V row, where the wells on their sources had read 0.611 V. The
LO-I secondary halves were lengthened from 0.85 to 0.88 nH, with their series
resistors scaled for Q 10.

| Figure | 0.85 nH (run 11) | 0.88 nH |
|---|---|---|
| Lowest LO-I swing, -3 dBm | 0.589 V (fast_hot) | 0.618 V (fast_hot) |
| Lowest x/y at 0 dBm | 0.177 V (slow_cold, 45 uA) | 0.160 V (slow_cold, 45 uA) |
| Top-gate peak at 0 dBm | 1.490 V (slow_cold, 55 uA) | 1.489 V (slow_cold, 55 uA) |
| LO-Q change between the cap corners | 16.8 to 21.8 % | 16.9 to 22.0 % |

Run: `signoff sim signoff/figduo.toml passives op --corner
fast_hot,fast_cold,slow_cold,typical,slow_hot -j 6`. The higher LO-I takes
17 mV of x/y at 0 dBm, which leaves 10 mV of margin at slow_cold.

### Core current on the built trajectory

Run 12 (`make signoff` on commit 947c8fc, with the 0.88 nH LO-I halves) read figduo_core's core_current at 2.809 mA at fast_cold against its
2.8 mA row. The frozen states of core_dc now lie on the built LO-Q lag: at
LO phase 0, where the bottom quad peaks, LO-Q is near its own peak instead of
at zero, one top device of each pair is fully on, x/y sits higher and the
bottom quad draws more (5.42 mA at phase 0). The bottom replica's mirror was
trimmed from 72 to 70 um (about 44 uA), which lowers vg1 by a few millivolts.

| core_dc, core_ma | fast_cold | typical | slow_hot |
|---|---|---|---|
| 72 um (run 12) | 2.809 mA | 2.510 mA | 2.092 mA |
| 70 um | 2.786 mA | 2.488 mA | 2.073 mA |

Run: `signoff sim signoff/figduo_core.toml core_dc --corner
fast_cold,typical,slow_hot`. Every other row was rerun in run 13.

### CPU of the new rows

The runs of the new rows, one ngspice run on one thread each, read from the
run folders of the `signoff sim` runs above (seconds from deck to raw file,
three runs at a time).

| Rows | Bench | Runs | CPU (s) |
|---|---|---|---|
| top_gate_peak_lo_0dbm, xy_headroom_lo_0dbm, vg2_headroom_lo_0dbm | op, 0 dBm, 45 and 55 uA, five corners | 10 | 584 |
| xy_headroom_lo_m6dbm, vg2_headroom_lo_m6dbm | op, -6 dBm, 50 uA, five corners | 5 | 260 |
| shm_gain_lo_m6dbm, shm_gain_lo_0dbm | conv_shm, typical and slow_hot | 4 | 199 |
| fm_gain_lo_m6dbm, fm_gain_lo_0dbm | conv_fm, typical and slow_hot | 4 | 196 |
| lo_q_cap_change, lo_return_loss_shm, lo_return_loss_fm | passives, three more 12 ns runs at each of five corners | 5 | 267 more (360 in all, 92 before) |

The op rows add 14.1 CPU minutes, the conversion rows 6.6 and the passives
4.5.

## Size history of the blocks

These figures stood beside the devices in the circuit files, which now give
only the reason for each size. The files did not name the run behind each
figure, and the figures are kept here as they were written. Where a section
above gives the same step with its run, it is named.

### figduo_core

| Device | Size kept | Figure that set it |
|---|---|---|
| M5-M8, top quad | 14 um | 0.83 of the x/y current passes to the load at 12.1 GHz, against 0.76 at 20 um. The lowest x/y read 0.154 V at va 0.82 V. |
| M11-M12, common-gate pair | 10 um | x/y at 0.178 V in FM at typical, where 6 um let it fall to 0.115 V |
| M9-M10, PMOS load | 96 um | At 64 um the load needed vcm at 0.14 V at slow_hot, below the amplifier's reach (Common-mode amplifier out of range at slow_hot) |

### figduo_bias

| Device | Size kept | Figure that set it |
|---|---|---|
| Xref, Xsink | 4 / 1 um | At 10 um the pair sat in weak inversion and the copy read 58 uA at fast_cold |
| Xptop | 160 um, 100 uA | Doubled from 50 uA, which brought va within 5 mV in 204 ns instead of 303 ns |
| Xrepbottom | 2 um at 15 uA/um | The first cut's 2 uA/um replica let vg1 fall 90 mV from slow_cold to slow_hot and the LO-on current 26% (Bottom-quad bias) |
| Xpd1, Xpd2 | 2 / 0.3 um | Written as 3 pF below 10 mV in 12 ns (vg1) and 15 ns (vg2) at slow_cold, against a 3 pF load |

The pull-downs were checked again on their real load. A scratch copy of the
power_down deck at slow_cold (extracted core, LO off, shm_en high, bias_en
falling at 150 ns, gear at reltol 1e-4) started from vg1 at 0.524 V and vg2
and va at 0.904 V. vg1, with its 5.5 pF, fell below 10 mV 14 ns after
bias_en, and vg2, which carries va through the mode switch, 24 ns after it
(va 25 ns).

### figduo_tia

| Device | Size kept | Figure that set it |
|---|---|---|
| Xp | 5 um fingers | 25 um fingers carried 2.2 times less current at slow_cold |
| Xrf, Xrfh | rsil and rhigh | Subharmonic gain over the corners (schematic) read 1.87 to 6.70 dB all in rppd, 2.54 to 5.15 dB all in rsil and 2.90 to 5.23 dB with this pair (Buffer current held by a shared header) |

### figduo_cmfb

| Device | Size kept | Figure that set it |
|---|---|---|
| Xtail | 64 um, 80 uA | With 20 uA the core outputs fell to 0.20 V 10 ns after a hard LO turn-on and the lowest x/y read 0.080 V at slow_cold |
| Xsense, Xref | 4 / 0.5 um | Density kept from the 20 uA pair, so vcm still reaches 0.24 V at slow_cold |
| Xcomp | 1.9 pF | 0.34 pF gave 45 deg at fast_cold with the faster pair, 1.9 pF 62.5 deg |

### figduo_mode

| Device | Size kept | Figure that set it |
|---|---|---|
| Xgaten, Xgatep | 4 um | Twice the width saved only 13 ns of the 204 ns, because the top stack current sets most of the settling |
| Xvaoff | 6 um | At 2 um va was still 458 mV 5 ns after shm_en fell (slow_cold), and the top quad kept part of the current from the common-gate pair (FM gain after the return from SHM at slow_cold) |

### figduo_lohybrid and figduo_lohybrid_iq

| Device | Size kept | Figure that set it |
|---|---|---|
| XCN1-XCN4 | 19.76 um | At 20.6 um the LO-I swing read 0.88 V at wcs against 1.04 V at bcs, and 8% less area gave 1.01 to 1.09 V over the corners (LO hybrid centred on the cap corners) |
| LSI1-LSI2 | 0.85 nH | 1.02 nH left the lowest x/y at 0 dBm and fast_cold wcs at 0.128 V with the limiter, 0.85 nH at 0.145 V, with LO-I 0.611 V at fast_hot (LO window) |
| LSQ1-LSQ2 | 1.4 nH | Tuned with the limiter on the lines, LO-Q 155.7 deg behind LO-I at typical (LO window) |
| XCPQ | 8 um | 16.6 um moved LO-Q by 30% between the cap corners, 8 um by 18 to 23% with the limiter (LO window) |

### figduo_lolimit

| Device | Size kept | Figure that set it |
|---|---|---|
| XUP, XDP, XUN, XDN | 24 um, L 0.13 um | 16 um on LO-Q held the gate peak at 0 dBm and fast_cold at 1.475 V with a lag near 120 deg; 24 um with the retuned secondary gives 1.407 V near 155 deg (LO window) |

### Benches

The mode change's integration comment gave gear at 1e-3 as damping the
24 GHz tone by 0.2 dB at 2 ps and 0.65 dB at 4 ps, and the trapezoidal rule
at 4 ps as reading the SHM gain within 0.06 dB of the 1e-4 run in 621 CPU s,
against 2717 CPU s for gear at 1e-4. The table in the architecture page
(Mode change under the controller) gives the same runs.

## Model check against the transistors

`make model-check` runs two benches on the whole mixer with the extracted
core at typical, slow_cold and slow_hot, and compares them with the model
characterised at the same corners. bench/two_tone.sp drives two tones 10 MHz
apart near 24.1 GHz through the one 50 ohm source at -20 and -15 dBm a tone,
and bench/if_response.sp repeats the conversion bench at an IF of 100, 250
and 500 MHz. No row uses either bench. The results are in Model check against
the transistors, which the same command writes.

### Third-order product read in one window

The first cut read the tones in one 100 ns window at the end of a 150 ns run,
as the conversion bench reads its IF after about 50 ns. The fundamental moved
by at most 0.003 dB when the window ended 10 ns earlier, yet the IIP3 moved by
up to 0.33 dB at slow_hot. The tones still drift by a few thousandths of a dB
per 10 ns at 150 ns, and in a rectangular window that drift leaks into the
neighbouring bins, one of which holds the third-order product 47 dB below the
tone. Sliding that window to the end of a 300 ns run at slow_hot read the
IIP3 anywhere from 2.80 to 5.56 dBm with a period of 100 ns, which is the beat
between a tone and the product one spacing away.

The bench now runs for 300 ns and the tones are read in ten windows of
100 ns, 10 ns apart, whose phasors are averaged after each is turned back to
time zero. The leakage of a tone one spacing away then turns by a tenth of a
turn from one window to the next and cancels, while the product adds. Ten
averaged windows ending at 240 ns still read the IIP3 0.30 dB above those
ending at 300 ns at slow_hot, so the run was not shortened. A Hann window
over 100 to 300 ns of the same run read 3.51 dBm, against 3.53 dBm from the
average. tests/test_model_check.py holds the average to a known IIP3 under a
drift of 0.3% per 100 ns, where one window reads 0.76 dB high.

| Attempt | Reading | typical | slow_cold | slow_hot |
|---|---|---|---|---|
| 1 | 150 ns run, one 100 ns window at the end, -20 dBm a tone | 3.40 dBm (0.12 dB apart 10 ns earlier) | 2.82 dBm (0.20 dB) | 3.46 dBm (0.33 dB) |
| 2 | 300 ns run at slow_hot, one 100 ns window ending at 140 to 300 ns | | | 2.80 to 5.56 dBm |
| 3 | 300 ns run, ten windows ending at 210 to 300 ns, phasors averaged | 3.51 dBm (0.018 dB) | 3.02 dBm (0.031 dB) | 3.53 dBm (0.027 dB) |

Attempt 1 was `signoff sim signoff/figduo.toml two_tone --corner
typical,slow_cold,slow_hot --at ptone=-20,-15 -j 2` on the 150 ns deck, and
attempt 2 `signoff sim signoff/figduo.toml two_tone --corner slow_hot --at
ptone=-20` on the deck run to 300 ns. Attempt 3 is `make model-check`, where
the IM3 slope between -20 and -15 dBm reads 2.94 to 2.96 and the IM3 stands at
least 42 dB above the ninth-order bins.

### What the comparison shows

On the model rebuilt on the periodic steady state (`make model-check`, Model
check against the transistors), the model's IIP3 reads 0.77 dB below the
transistors at typical, 0.94 dB below at slow_cold and 0.10 dB above at
slow_hot, so the IIP3 row is judged on a figure that is low at the slow_cold
corner where it binds. Its IF gain at 100, 250 and 500 MHz lies within 0.10 dB
of the transistors at all three corners. The first cut of the comparison ran
on the earlier model, whose IIP3 read 1.5 to 1.6 dB high and whose IF gain
fell too fast. The transistors' products are not symmetric, which a
memoryless model cannot show: at slow_hot the upper product at 120 MHz stood
about 1.6 dB above the lower one.
