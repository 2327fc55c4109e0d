# FIGDUO architecture

FIGDUO is a dual-band down-conversion mixer for IHP SG13G2. One 12 GHz LO at
-3 dBm drives one stacked-LO Gilbert core. With the top quad switching on LO-Q
the core is a subharmonic mixer (SHM) for RF near 24.1 GHz. With the top quad
off and a common-gate pair bypassing it, the same core is a fundamental mixer
(FM) for RF near 12.1 GHz. The IF is 100 MHz, differential, and each side
drives 50 ohm through an inverter transimpedance buffer. Every limit is the
specification's, and the project rows are those of signoff/figduo.toml.

This page describes the design as it stands after the corner work. The first
cut converted at every corner, but its SHM gain ran from 0.70 dB (slow_hot) to
7.64 dB (fast_cold), a 6.94 dB spread against the 4 dB row. The section
"Flat gain over the corners" gives the decomposition and the changes.

## Block diagram

```
 rf (50 ohm) -> figduo_rfbalun -> rfp/rfn -> sources of the bottom quad
                centre tap to vss: DC return of the core
 lo (50 ohm) -> figduo_lohybrid -> loip/loin, centre tap vg1 -> bottom quad M1-M4
                90 deg coupler   -> loqp/loqn, centre tap va  -> top quad M5-M8
 ibias -> figduo_bias -> vg1 (replica and divider), vg2 (stacked replica), ibcm, ibbuf
 ibbuf -> figduo_rail -> rail (shared buffer supply, held current)
 shm_en, fm_en -> figduo_mode -> va = vg2 or 0, vb = vdd or 0
 figduo_core: M1-M4 bottom quad, M5-M8 top quad, M11-M12 common-gate pair,
              M9-M10 PMOS load (gate vcm), R1-R2 rppd from if_p/if_n to cms
 outp -> figduo_tia -> if_p      outn -> figduo_tia -> if_n   (50 ohm each)
 cms  -> figduo_cmfb -> vcm      error amplifier against a trip-point replica
 bias_en low turns every block off (bias, buffers, amplifier, load)
```

## Blocks

| Block | File | Contents | View |
|---|---|---|---|
| figduo_core | circuit/figduo_core.spice | M1-M12 sg13_lv, R1-R2 rppd | drawn in Magic |
| figduo_tia | circuit/figduo_tia.spice | inverter with rppd feedback resistor, output 2LO filter, power-down pull-down | schematic |
| figduo_rail | circuit/figduo_rail.spice | shared buffer rail: PMOS header from the bias mirror, rail capacitor, power-down | schematic |
| figduo_cmfb | circuit/figduo_cmfb.spice | one-stage error amplifier, trip-point replica, power-down | schematic |
| figduo_bias | circuit/figduo_bias.spice | replica and rppd divider for vg1, stacked replica for vg2, PMOS mirror, reference sinks, filters, enable | schematic |
| figduo_mode | circuit/figduo_mode.spice | CMOS switches for va and vb | schematic |
| figduo_rfbalun | circuit/figduo_rfbalun.spice | lumped transformer balun, Q 10 | model |
| figduo_lohybrid | circuit/figduo_lohybrid.spice | lumped 90 deg coupler and two LO baluns | model |

The passive models use ideal L and K with a series R for Q 10, because the kit
has no inductor model for ngspice. Every capacitor in them is the kit's
cap_cmim. The quads and the common-gate pair use L = 0.13 um. The buffer,
load, amplifier, bias and switches use longer channels. Sizes come from the
gm map (bench/gm_map.sp, tables in doc/gm_map at typical and slow_cold).

## Operating point

| Node, slow_cold (1.08 V, -40 C) | Target |
|---|---|
| quad sources | 0 V through the balun centre tap |
| inter-quad nodes x/y, lowest over an LO period | at least 0.15 V |
| vdd - vg2 | at least 0.15 V |
| top-quad gate peak (vg2 plus LO-Q) | at most 1.5 V |
| buffer input and output DC | trip point, 0.45-0.60 V |
| buffer output minus input, DC | at most 100 mV |

## Flat gain over the corners

### What the first cut showed

The decomposition in doc/budget.md shows that the supply moves only the
buffer (2.27 dB from 1.08 to 1.32 V) and that temperature and process move the
core (1.89 dB and 1.70 dB). Over the five corners the spread splits into
balun 0.47, buffer 3.15 and core 3.62 dB. The SHM gain also rises 0.68 to
0.75 dB per dB of LO power at -3 dBm, so the quads are short of drive, and the
core term follows the square of the LO-on current.

### Buffer: one inverter per side on a held current

The first-cut buffer is one self-biased inverter per side with a feedback
resistor, driving 50 ohm directly. Its voltage gain into 50 ohm is gm times
about 45 ohm (1.2 at slow_cold, 2.3 at typical), so its loop gain at 100 MHz
is 1 to 2 and its transimpedance follows the inverter gm. That gm follows the
supply because the inverter's current does (0.90 mA at slow_cold, 3.23 mA at
typical).

A cascade of three inverters inside the feedback resistor was considered and
dropped at review (design review RC-1 and RC-2). With self-biased stages the
loop gain at 100 MHz moves by about 3.5 times over the corners, so no single
compensation meets both the loop gain and the 50 deg margin, and a second
stage able to drive the output stage's gate costs more than the 15 mW limit.

The buffer stays one inverter per side with its feedback resistor, and its
current no longer follows the supply:

- Both buffers' PMOS sources share one rail (figduo_rail), fed from vdd by a
  PMOS header that copies the 50 uA ibias reference 73.6 times. The
  differential IF currents of the two sides cancel in the shared rail, and a
  3.75 pF cap_cmim holds it for the common-mode loop and the 2LO.
- At slow_cold the header sits in triode (VSD 0.04 V) and the inverters set
  their own current (0.83 mA per side). At every other corner the header
  limits it (1.2 mA at slow_hot, 1.64 mA at typical, 1.9 mA at the fast
  corners).
- The trip-point replica in figduo_cmfb is a 1/40 slice of one buffer on the
  same rail, so it follows the lowered rail.
- The 2LO filter is a 1.5 pF cap_cmim from each buffer output to vss. It is
  part of the buffer loop, which loop_tia measures with it.
- With bias_en low the header turns off, and the rail and both outputs are
  pulled to vss. The inputs follow through the feedback resistors, so no node
  floats and no current flows.

The loop gain at 100 MHz is 0.4 to 0.8 (loop_tia loop_gain_if), so the
transimpedance follows the feedback resistor nearly one for one and the
inverter gm only in part. With the current held, the gm per mA falls when hot.
The feedback resistor is therefore built to lean against what is left: about
710 ohm of rsil, whose value rises 45% from -40 to 105 C, in series with about
100 ohm of rhigh, which is 25% higher at the wcs resistor corner, where the
slow devices are. That leaves the subharmonic gain flat over the five corners
to within 2.3 dB (doc/budget.md). The flatness relies on the resistor corner
moving with the device corner, as the specification's corners pair them. The
crossings runs (doc/notes.md) check slow devices with bcs resistors.

### Core: a bias that moves less with temperature

In the first cut vg1 comes from a bottom-quad replica near threshold
(2 uA/um), which tracks the threshold voltage. With the LO on, the quad's
devices run far above threshold at the LO peaks, where the current falls with
temperature. vg1 fell 90 mV from slow_cold to slow_hot and the LO-on current
26%.

The replica now runs at 15 uA/um in one 2 um finger, like the quad's, and vg1
is 0.81 of its VGS, taken by a divider of two rppd. The higher density moves
less with temperature, and the ratio keeps vg1 off the resistor corner (design
review RC-3). A replica at the LO peak density with a fixed drop below it was
tried first and dropped, because its drop followed the resistor corner and its
current moved more over process (doc/notes.md).

### LO hybrid centred on the cap corners

The LO-I swing at the bottom-quad gates was 0.88 V at wcs and 1.04 V at bcs,
so the slow corners were also short of drive. The coupler's and the LO-I
primary's cap_cmim were reduced by 8% in area, which centres them (1.01 to
1.09 V over the corners). The LO-Q primary stays slightly low, because the top
gate peak (va plus LO-Q) must stay below 1.5 V at fast_cold.

### Power-down

With bias_en low the whole IP is off: vg1 and vg2 at vss, va and vb at vss,
the error amplifier and its trip replica off with vcm pulled to vdd (load off),
and the buffers off as above. The bench power_down measures the current into
the IP's own vdd pin through a 0 V source with the LO on, and prints the ibias
pin current beside it. Project row: at most 50 uA at every corner.

### Settled conversion runs

The conversion benches ramp the LO envelope over 20 ns and run for 70 ns, so
that the common-mode loop follows the LO-on current and the DC blocks (1 nF
into 50 ohm, 50 ns) have relaxed for 30 ns before the two gain windows. The
ramp alone removes only part of the kick (design review RC-5), so the length
does the rest. The settle rows are tightened to 0.1 dB.

### Mode change under the controller

bench/mode_change.sp runs the whole mixer with the mode and bias controller
(logic/figduo_ctrl.sv) in the loop. The deck compiles the controller with
Icarus into its run folder and runs it through d_cosim, wrapped in
bench/figduo_ctrl_cosim.sv, which packs the ports into one input and one
output vector. Bench sources with 200 ps edges drive clk (40 MHz), rst_n, en
and mode_fm through adc bridges. The controller's outputs reach bias_en,
shm_en and fm_en through dac bridges and a two-inverter buffer of kit
transistors on vdd, sized as a 2x standard-cell buffer. The RF source carries
both tones at -40 dBm each, LO and loads are those of the conversion benches.

| Event | Time (ns) |
|---|---|
| rst_n released, en raised | 1, 2 |
| bias_en and fm_en rise (FM) | 54 |
| mode_fm falls | 300 |
| shm_en rises | 354 |
| fm_en falls (SHM alone) | 604 |
| mode_fm rises | 615 |
| fm_en rises | 679 |
| shm_en falls (FM alone) | 729 |
| run ends | 766 |

The counts are the controller's own. mode_fm falls before BIAS_WAIT ends, so
shm_en rises at the first edge that the controller allows, and it rises again
after the controller has reached SHM, so the request never meets the overlap.
Every gain window is 10 ns long and is placed from the enable edges that the
post script finds at half the supply.

| Window | Placement |
|---|---|
| shm_after | from 5 ns after fm_en falls |
| shm_steady | ends 1 ns before fm_en rises |
| fm_after | from 5 ns after shm_en falls |
| fm_steady | ends 1 ns before the run ends |
| fm_first | ends 1 ns before shm_en rises |

shm_step_db and fm_step_db are the magnitudes of after minus steady, and the
two project rows hold each below 0.5 dB at typical and slow_cold. The
settle figures compare each steady window with the window before it, so you
can check that the reference itself has stopped moving. fm_first_db is printed
for the start-up and judged by no row.

Each tone converts only weakly in the other mode. On the extracted core at
typical the 12.1 GHz tone reaches the IF 44 dB below the 24.1 GHz tone in SHM,
and the 24.1 GHz tone 45 dB below the 12.1 GHz tone in FM. That moves either
gain by at most 0.05 dB, and the same amount is in both windows of a mode.

The run sets reltol to 1e-3 and a 2 ps maximum step. At the project's 1e-4
the truncation error keeps the step near 1 ps whatever the maximum, so the
maximum step alone does not shorten the run. On the schematic at 1e-4, a
950 ns run took 1369 CPU s at 1 ps and 1359 s at 2 ps, and 4 ps was 7% slower
over the first 120 ns, because more steps were rejected. The steps agree
within 0.01 dB
under both settings, while the SHM gain itself reads 0.18 dB lower at 1e-3.
CPU below is user plus system time of one `signoff sim` at typical.

| Setting, extracted core, typical | CPU (s) | shm_step_db | fm_step_db | shm_steady_db | fm_steady_db |
|---|---|---|---|---|---|
| reltol 1e-4, 1 ps (project options) | 2717 | 0.035 | 0.008 | 0.79 | 8.60 |
| reltol 1e-3, 2 ps (kept) | 1188 | 0.033 | 0.017 | 0.61 | 8.62 |
| reltol 1e-3, 4 ps | 1020 | 0.027 | 0.037 | 0.08 | 8.43 |

## Layout

layout/figduo_core.tcl draws figduo_core in Magic from the kit's device
generators: both quads, the common-gate pair, the PMOS load and R1-R2
(3530 um2). Each quad is one row with its LO gates in an ABBA pattern and
dummies at both ends. The bottom quad's x drains lie left of the centre line
and its y drains right of it, and the top row holds M11, M5, M6 | M7, M8, M12
the same way, so x and y stay short. The cross-coupled outputs run on two
mirror-image Metal5 tracks. The PMOS load sits in its own n-well ring, and
R1-R2 stand upright at both edges, mirrored about the centre line. `make
layout` builds the GDS in build/layout and adds the EXTBlock layer that Magic
leaves out of rppd. signoff/figduo_core.toml checks DRC and LVS, and every
mixer bench in signoff/figduo.toml simulates the extracted core.

![Core layout](core_layout.png)

## Budgets

| Quantity (typical unless named) | Budget | Limit |
|---|---|---|
| Core mean current, LO on (45 deg frozen phase) | 2.2 to 3.1 mA over the corners | |
| Buffer current, each side | 0.83 mA (slow_cold) to 1.9 mA (fast), held by the header | |
| Amplifier, replicas and bias | 0.8 mA | |
| Supply power, either mode | 8 mW | at most 15 mW |
| Buffer loop phase margin, every state | 60 deg | at least 50 deg |
| SHM spread, schematic | 3.5 dB, with the buffer leaning against the core | |
| 2LO at each IF load | at most -40 dBm at every corner | project row |
| Current into vdd with bias_en low | at most 50 uA at every corner | project row |
| SHM gain spread over the corners | 3.5 dB schematic, 4 dB extracted | at most 4 dB (2.5 stretch) |
