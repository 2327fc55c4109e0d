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
current, which is the start-up row (294 ns at typical, 425 ns at slow_cold).
BIAS_WAIT was worked from vg1 alone (259 ns). The mode change itself is not
harmed, because SHM runs for 250 ns with FM before fm_en falls. BIAS_WAIT was
left at 12 cycles: it guards vg1, which SHM needs, while the IF outputs settle
within the start-up row (at most 425 ns after bias_en) in either mode. The
datasheet tells you to allow 425 ns after en before you rely on the IF.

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
