# FIGDUO sizing and gain budget

The sizes below are those after the corner work. The core runs from one 1.2 V rail with two NMOS quads stacked under a PMOS
load. Each size below was read from the gm map (bench/gm_map.sp, tables in
doc/gm_map, made by `make gm_map` at typical and slow_cold) and then checked in
the benches named beside it. Figures are from the schematic.

## Sizing

| Block | Device | W / L (um) | Reason |
|---|---|---|---|
| figduo_core | M1-M4, bottom quad | 20 / 0.13 | near class B at vg1, driven by 0.83 V of differential LO-I at typical (passives) |
| figduo_core | M5-M8, top quad | 14 / 0.13 | 0.83 of the x/y current reaches the load at 12.1 GHz, against 0.76 at 20 um (conv_fm); the devices switch as a passive pair in deep triode at the LO-Q peaks (VDS 0.255 V against VDSAT 0.395 V, gm/ID 3.2 at typical) |
| figduo_core | M11-M12, common-gate pair | 10 / 0.13 | x/y stays at 0.178 V in the fundamental mode at typical; 6 um let it fall to 0.115 V |
| figduo_core | M9-M10, PMOS load | 96 / 0.5 | 1.25 mA per side with vcm inside 0.25-0.85 V at every corner |
| figduo_core | R1-R2, sense | rppd 1 / 57 | sense the buffer common mode with no DC in the feedback resistors |
| figduo_tia | Xn | 100 / 0.5 | L 0.5 um keeps the trip point at 0.47-0.51 V with the current held |
| figduo_tia | Xp | 600 / 0.3, 5 um fingers | gm of the pair 25 mS at 0.83 mA (slow_cold) |
| figduo_tia | Xrf, Xrfh | rsil 0.5 / 50.5, rhigh 8 / 0.5 | about 810 ohm, leaning against the core over temperature and process |
| figduo_tia | Xcf | cap_cmim 31.6 x 31.6 | 1.5 pF 2LO filter |
| figduo_rail | Xheader | 1840 / 0.3 | 73.6 copies of ibias, in triode at both slow corners (0.83 mA per side at slow_cold, 1.2 mA at slow_hot), limits the current at the others |
| figduo_cmfb | Xtail | 64 / 2 | 80 uA, so vcm follows the LO turning on |
| figduo_cmfb | Xsense, Xref | 4 / 0.5 | density kept from the 20 uA pair, vcm reaches 0.24 V at slow_cold |
| figduo_cmfb | Xcomp | cap_cmim 36 x 36 | 1.9 pF, 67.9-73.9 deg over the corners (run 5) |
| figduo_bias | Xrepbottom | 2 / 0.13 | 15 uA/um, vg1 is 0.81 of its VGS (0.464 V at typical) |
| figduo_bias | Xdivtop, Xdivbottom | rppd 0.5 / 14.8 and 0.5 / 63 | ratio 0.81, independent of the resistor corner |
| figduo_bias | Xreptop | 6 / 0.13 | 16.7 uA/um, VGS 0.68 V at slow_cold |
| figduo_bias | Xdrop | 1 / 0.16 | self-cascode under the replica, 0.25 V at typical, rising with temperature, sets the x/y level |
| figduo_mode | Xgaten, Xgatep | 4 / 0.3 | pass gate from vg2 to va, va settles in 204 ns at slow_cold |

## Gain budget

The RF balun loss comes from the passives bench. The core and buffer term is
the measured conversion gain plus that loss. Every figure is from run 3, the
`signoff run signoff/figduo.toml` of the first cut.

| Corner | Balun, 24.1 GHz (dB) | Core and buffer, SHM (dB) | SHM gain (dB) | Balun, 12.1 GHz (dB) | Core and buffer, FM (dB) | FM gain (dB) |
|---|---|---|---|---|---|---|
| typical | -1.73 | 7.18 | 5.45 | -1.57 | 12.04 | 10.46 |
| slow_cold | -1.98 | 4.72 | 2.74 | -1.49 | 9.83 | 8.34 |
| slow_hot | -1.98 | 2.67 | 0.70 | -1.49 | 8.91 | 7.42 |
| fast_cold | -1.50 | 9.15 | 7.64 | -1.68 | 13.67 | 11.99 |
| fast_hot | -1.51 | 6.42 | 4.92 | -1.68 | 11.89 | 10.22 |

Every corner clears the -8 dB and -4 dB rows by at least 8.7 dB and 11.4 dB.
The subharmonic spread over the corners is 6.94 dB, above the 4 dB goal, and
it is listed in signoff/pending.

## Decomposition of the first cut

Every figure below is from the schematic of the first cut, made by
`signoff sim signoff/figduo.toml BENCH` at the corner named (conv_shm for the
gain, passives for the balun loss at 24.1 GHz, loop_tia for the lowest buffer
transimpedance into 50 ohm at 100 MHz). The core term is the gain plus the
balun loss minus the buffer transimpedance in dB ohm.

| Run | SHM gain (dB) | Balun (dB) | Buffer (dB ohm) | Core (dB) |
|---|---|---|---|---|
| typical | 5.45 | -1.73 | 52.47 | -45.30 |
| slow_cold | 2.74 | -1.98 | 50.11 | -45.39 |
| slow_hot | 0.70 | -1.98 | 50.41 | -47.74 |
| fast_cold | 7.64 | -1.50 | 53.26 | -44.12 |
| fast_hot | 4.92 | -1.51 | 52.54 | -46.11 |
| tt, 1.08 V, 27 C | 4.17 | -1.73 | 51.11 | -45.22 |
| tt, 1.32 V, 27 C | 6.27 | -1.73 | 53.38 | -45.38 |
| tt, 1.2 V, -40 C | 6.38 | -1.73 | 52.80 | -44.70 |
| tt, 1.2 V, 105 C | 3.86 | -1.73 | 52.18 | -46.59 |
| ss with wcs passives, 1.2 V, 27 C | 3.92 | -1.98 | 52.14 | -46.24 |
| ff with bcs passives, 1.2 V, 27 C | 6.10 | -1.51 | 52.15 | -44.54 |

Read by cause, the supply moves only the buffer (2.27 dB from 1.08 to
1.32 V, with the core flat within 0.16 dB). Temperature and process move the
core (1.89 dB and 1.70 dB) and leave the buffer nearly flat. Over the five
corners the spread splits into balun 0.47, buffer 3.15 and core 3.62 dB.

The SHM gain also follows the LO power. These runs set the LO source with
`--at alo=0.3166` (-6 dBm) and `--at alo=0.6325` (0 dBm).

| LO power | SHM gain, typical (dB) | SHM gain, slow_hot (dB) |
|---|---|---|
| -6 dBm | 3.34 | -1.62 |
| -3 dBm | 5.45 | 0.70 |
| 0 dBm | 7.49 | 2.86 |
| slope at -3 dBm | 0.69 dB/dB | 0.75 dB/dB |
 The core term tracks the square of its
LO-on mean current, which runs from 1.95 mA (slow_hot) to 2.85 mA (fast_cold):
20 log(2.85/1.95) is 3.3 dB of the 3.62 dB core spread.

## Gain per corner after the corner work

The schematic column comes from `signoff sim signoff/figduo.toml conv_shm
conv_fm --schematic` at the five corners, with the core's schematic (its
estimated wire loads removed once it was drawn). The extracted column comes
from run 5, a whole `signoff run signoff/figduo.toml`, in which the core is
the Magic extraction of layout/figduo_core.tcl.

| Corner | SHM, schematic (dB) | SHM, extracted (dB) | FM, schematic (dB) | FM, extracted (dB) |
|---|---|---|---|---|
| typical | 5.23 | 0.91 | 8.08 | 8.66 |
| slow_cold | 3.06 | -0.56 | 6.24 | 6.67 |
| slow_hot | 2.78 | -1.69 | 6.71 | 7.35 |
| fast_cold | 5.09 | 0.76 | 7.49 | 7.85 |
| fast_hot | 4.42 | -0.43 | 7.24 | 7.83 |
| spread | 2.45 | 2.60 | 1.84 | 1.99 |

Extraction costs 3.62 to 4.85 dB of SHM gain (schematic against run 5,
extracted). About 40 fF lands on each core
output and 32 fF on x/y, and the larger gate load detunes the LO baluns, so the
LO-I swing at the gates falls from 1.01-1.09 V to 0.80-0.91 V and the LO-Q
swing to 0.63-0.71 V (passives, run 5). FM, which needs only the bottom quad
to switch, gains slightly. Every corner stays at least 6.3 dB above the -8 dB
SHM row and 10.6 dB above the -4 dB FM row.


## Gain per corner after the LO path, balun and bias changes

Before is the table above (schematic from `signoff sim ... --schematic`, extracted
from run 5, the same figures as run 7). After, the schematic column comes from
`signoff sim signoff/figduo.toml conv_shm conv_fm --schematic` at the five
corners and the extracted column from run 8, a whole `signoff run
signoff/figduo.toml` on the merged extraction of the core drawn with short LO
lines. Both after columns hold the top-level route estimates and the LO hybrid
retuned to the extracted gate load, so the schematic column is lower than before.

| Corner | SHM, schematic, before / after (dB) | SHM, extracted, before / after (dB) | FM, schematic, before / after (dB) | FM, extracted, before / after (dB) |
|---|---|---|---|---|
| typical | 5.23 / 3.40 | 0.91 / 1.87 | 8.08 / 8.06 | 8.66 / 8.90 |
| slow_cold | 3.06 / 1.82 | -0.56 / 0.24 | 6.24 / 6.32 | 6.67 / 6.87 |
| slow_hot | 2.78 / 1.35 | -1.69 / -0.83 | 6.71 / 7.01 | 7.35 / 7.48 |
| fast_cold | 5.09 / 2.99 | 0.76 / 1.88 | 7.49 / 6.70 | 7.85 / 8.12 |
| fast_hot | 4.42 / 1.96 | -0.43 / 0.11 | 7.24 / 6.94 | 7.83 / 8.09 |
| spread | 2.45 / 2.05 | 2.60 / 2.71 | 1.84 / 1.74 | 1.99 / 2.03 |

Extraction now costs 1.1 to 2.2 dB of SHM gain (schematic against run 8,
extracted), against 3.62 to 4.85 dB before. The
aim of at least 0 dB of SHM gain at every corner is missed at slow_hot
(-0.83 dB), and the 2.5 dB stretch spread is missed by 0.21 dB; the lowest
x/y row limits the LO tune that would raise them (doc/notes.md, LO path drawn
short).
