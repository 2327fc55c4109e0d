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
                figduo_lolimit   -> PMOS diodes from loqp/loqn to va (LO-Q limit)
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
| figduo_lolimit | circuit/figduo_lolimit.spice | anti-parallel PMOS diodes from each LO-Q line to va | schematic |

The passive models use ideal L and K with resistors for their Q, because the
kit has no inductor model for ngspice. Each winding of the RF balun and the RF
quadrature hybrid carries a series R and a parallel R across its L. With
1/Q = Rs/(omega L) + omega L/Rp and Rs/L close to omega1 omega2 L/Rp (omega1
and omega2 at 11 and 25 GHz), its Q reads 10.02 at both band edges and 10.88
at 16.6 GHz. The passives bench prints each model's winding Q with its
couplings removed. The LO hybrids carry a series R for Q 10 at 12 GHz. Every
capacitor in them is the kit's cap_cmim. The quads and the common-gate pair
use L = 0.13 um. The buffer, load, amplifier, bias and switches use longer
channels. Sizes come from the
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
slow devices are. With this resistor the subharmonic gain now spreads by
2.05 dB over the five corners on the schematic (`signoff sim
signoff/figduo.toml conv_shm --schematic` at the five corners) and by
2.71 dB on the extracted core in run 8 (doc/budget.md). The flatness relies
on the resistor corner moving with the device corner, as the specification's
corners pair them. The crossings runs (doc/notes.md) check slow devices with
bcs resistors.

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

### Top-quad bias over the reference range

vg2 is the VGS of a top-quad replica (6 um, 100 uA, 16.7 uA/um) stacked on a
self-cascode device whose gate sits on the replica's drain. That device runs
in triode, and its drop (0.25 V at typical) sets the x/y level at the peak
quad current. The drop follows the replica's overdrive instead of ibias times
a resistor, so vg2 moves about half as much over the 45 to 55 uA reference
range as the resistive drop did, and it has no resistor corner. The drop rises
with temperature as the mobility falls, where the top quad's VGS at the LO
peak rises too. The rows on vdd - vg2 and on the lowest x/y hold at 45, 50 and
55 uA at every corner (doc/notes.md, Settled operating point and the vg2
drop).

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
pin current beside it. The reference diode and both of its copies return to
vss through switches on bias_en under their sources, so the pin sinks no
current in standby and rises to vdd through its source. Project rows: at most
50 uA into vdd and at most 1 uA into ibias at every corner.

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
| shm_en rises | 504 |
| fm_en falls (SHM alone) | 754 |
| mode_fm rises | 765 |
| fm_en rises | 829 |
| shm_en falls (FM alone) | 879 |
| run ends | 916 |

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
can check that the reference itself has stopped moving.

The run is saved from 40 ns, so it also holds the wake-up from the bias_en
edge with the supply up and the LO on. With `--wake-up` the post script slides
a 10 ns window in 1 ns steps from the bias_en rise to fm_first and from the
fall of fm_en to shm_steady. fm_wake_ns and shm_wake_ns are the times from
bias_en to the end of the first window after which every window of that mode
reads within 0.5 dB of its steady gain, and fm_first_error_db is fm_first
against fm_steady. The rows hold FM at most 500 ns, SHM at most 1 us and
fm_first within 0.5 dB. A row cannot read conv_fm's gain, so fm_steady stands
in for it (within 0.02 dB of conv_fm at the three corners). The post fails if
a mode's last window is still outside the band or the bias_en rise is not in
the raw file.

Each tone converts only weakly in the other mode. On the extracted core at
typical the 12.1 GHz tone reaches the IF 44 dB below the 24.1 GHz tone in SHM,
and the 24.1 GHz tone 45 dB below the 12.1 GHz tone in FM. That moves either
gain by at most 0.05 dB, and the same amount is in both windows of a mode.

The run uses the trapezoidal rule with reltol 1e-3 and a 4 ps maximum step.
At the project's options (gear, 1e-4) the truncation error keeps the step near
1 ps whatever the maximum, and the run costs 2717 CPU s. Gear at 1e-3 is
cheaper but damps the 24 GHz tone, so the SHM gain reads low by 0.18 dB at
2 ps and by 0.7 dB at 4 ps. The trapezoidal rule does not damp it, and at 4 ps
it reads the SHM gain within 0.06 dB of the 1e-4 run. The steps move by at
most 0.05 dB between the settings, against rows of 0.5 dB. CPU below is user
plus system time of one ngspice run at typical.

| Setting, extracted core, typical | CPU (s) | shm_step_db | fm_step_db | shm_steady_db | fm_steady_db |
|---|---|---|---|---|---|
| gear, reltol 1e-4, 1 ps (project options) | 2717 | 0.035 | 0.008 | 0.79 | 8.60 |
| gear, reltol 1e-3, 2 ps | 1188 | 0.033 | 0.017 | 0.61 | 8.62 |
| gear, reltol 1e-3, 4 ps | 1020 | 0.027 | 0.037 | 0.08 | 8.43 |
| trapezoidal, reltol 1e-3, 3 ps | 757 | 0.034 | 0.056 | 0.76 | 8.62 |
| trapezoidal, reltol 1e-3, 4 ps (kept) | 627 | 0.036 | 0.054 | 0.73 | 8.62 |

## LO window

The LO port takes -6 to 0 dBm at 12 GHz, so that the PLL buffer that drives it
can drift by 3 dB either side of the nominal -3 dBm. You can expect every row
to hold over that range at every corner. The rows at the range ends are these:

| LO power | Rows | Reference current |
|---|---|---|
| 0 dBm | top-gate peak at most 1.5 V, lowest x/y and vdd - vg2 at least 0.15 V | 45 and 55 uA |
| -6 dBm | lowest x/y and vdd - vg2 at least 0.15 V | 50 uA |
| -6 and 0 dBm | SHM gain at least -8 dB, FM gain at least -4 dB, at typical and slow_hot | 50 uA |
| -3 dBm | LO-I and LO-Q swing at least 0.6 V, LO-Q change between cap wcs and bcs at most 10% | 50 uA |

The benches set the LO by the open-circuit amplitude of its 50 ohm source
(`alo`): 0.3166 V is -6 dBm available, 0.4472 V is -3 dBm and 0.6317 V is
0 dBm.

### Why a linear LO path is too narrow

On the release 1.0 design at fast_cold, 0 dBm of LO put 1.545 V on the top
gates and took x/y to 0.126 V. Lowering va does not open the window, because
the top quad is a source follower at the LO-Q crossings: with va 60 mV lower
the peak reads 1.481 V and x/y 0.091 V, so x/y falls 0.60 V for each volt of
peak. Two changes widen the window. The gate swings must spread less over
the corners and cap corners (1.42 today), and they must grow less than the LO
amplitude at the top of the range.

### Cap corner of the LO-Q branch

The LO-Q secondary (two 2.1 nH halves at k 0.871, 7.86 nH across the pair)
resonates with the top-gate load at 11.2 GHz. That load is 43.9 fF extracted
plus 7 fF of route a line, 25.5 fF across the pair. The LO-Q primary, 0.271 nH
with 0.42 pF of cap_cmim, resonates alone at 15.0 GHz. The coupled pair
therefore sits on a slope at 12 GHz, where a 10% cap corner moves the
primary's resonance by 5% and the LO-Q swing by 30% (1.050 V with bcs caps
against 0.738 V with wcs at fast_cold). The LO-I branch sits on the flat part
below its own resonance, so it moves by 4%.

The LO-Q branch is therefore re-centred. Its primary capacitor is reduced, or
removed, so that the branch is tuned mainly by ideal inductance and the MOS
gate load, which does not follow the cap corner. The coupler's four cap_cmim
remain. An AC model of the hybrid loaded by the extracted gate load of each
line reproduces the transient swings within 3% and the phase within 5 deg,
and is used to choose the points to run. In it, a primary below about 8 um
moves LO-Q by 0.2% to 9% between wcs and bcs, against 29% as built.

### Phase of LO-Q

LO-Q lags LO-I at the gates by about 155 deg as built. The lag is kept
between 145 and 170 deg, because the lowest x/y falls where an LO-Q crossing
meets a peak of the bottom-quad current. At 90 deg every LO-Q crossing falls
on an LO-I peak, while at 155 deg it is 65 deg away, where the class-B bottom
quad carries far less. At fast_cold with 0 dBm, transient runs of the hybrid
variants read the lowest x/y at 0.10 to 0.12 V with a lag near 120 deg and
0.17 to 0.23 V near 160 deg at the same LO-I swing. With ideal gate drives
the SHM gain at 155 deg is 1.98 dB against 1.21 dB at 90 deg, so the lag
costs no gain against quadrature.

The phase comes from the detuning of the two secondaries, and a detuned
branch is more sensitive to the coupler's capacitors than a centred one.
The AC model puts the wcs-to-bcs change of LO-Q at 9% to 16% for a lag near
150 deg, so the limiter below must take the rest.

### Gate limiter

figduo_lolimit holds each LO-Q gate line within va plus or minus |VTP|. Two
PMOS diodes are placed in anti-parallel from each line to va, so each line
clips at both ends alike and no even harmonic and no DC reaches va. Their
n-wells sit on vdd. A well on each diode's own source would remove the body
effect, but it forward-biases the other terminal's p+ junction by the whole
line-to-va voltage while the partner diode conducts (0.5 to 0.6 V), and in FM,
where va is 0 V, it takes the well itself below the substrate on every cycle.
Either injects into the substrate. With the wells on vdd only the clipping
diode's source rises above its well, by the gate peak minus vdd (at most
0.41 V at slow_cold with 0 dBm, 1.49 V against 1.08 V), and in FM every
junction is reverse biased. That forward body bias lowers the clipping
diode's threshold. An NMOS diode from a line to va has its source at 0.82 V
and starts near 0.68 V above va at fast_cold, which lets the peak reach
1.5 V, so PMOS is used.

A diode limit acts only where the network behind it has a high impedance.
At the LO-Q gates the secondary's own loss (Q 10, omega L = 593 ohm across
the pair) is 5.9 kohm in parallel with the transformed source. A 16 um
diode near 0.6 V has a conductance of about 3 mS, so it takes most of the
excess swing. At the LO-I gates the secondary (1.02 nH halves, 283 ohm
across the pair) sits below its resonance with 34 fF across the pair
(388 ohm). The node is driven from a few hundred ohms, and a diode there
would need milliamperes. An NMOS diode from each LO-I line to vg1 was
tried and loaded the lines more than it limited them, so LO-I has no
limiter. Its swing is set by the LO-I balun instead, low enough that LO-I at
0 dBm and fast_cold stays near 0.9 V across the pair (0.864 V), with at
least 0.6 V at -3 dBm at every corner (0.611 V at fast_hot).

The limiter is a transistor block of its own between the hybrid and the
core, four 24 um PMOS diodes at L = 0.13 um. The diode figures above are the
plan's hand estimates; the op rows at 0 dBm judge the limit (1.490 V of gate
peak at slow_cold with 55 uA, the worst of the five corners). The secondaries are set with it
in place: 0.85 nH halves on LO-I and 1.4 nH on LO-Q, with an 8 um LO-Q
primary capacitor. In FM va is 0 V, so the limiter holds
the top gates within plus or minus |VTP| of vss and keeps M5-M8 off.

### LO port match

In a branch-line hybrid the two outputs' reflections meet at the input with
S21 = -j/sqrt(2) and S31 = -1/sqrt(2), so the input reflection is half the
difference of the two balun loads, (Gamma_Q - Gamma_I)/2. Equal reflections
go to the isolated port and its 50 ohm. As built, the LO port reflects
|Gamma| 0.51 in SHM and 0.37 in FM at typical, so the two loads differ by
1.0 and 0.74. A return loss of 10 dB in both modes (|Gamma| at most 0.316)
needs them within 0.63 of each other. The mode moves the LO-Q load, because
FM holds the top gates at 0 V, where their capacitance is lower. Re-centring
the LO-Q branch brings its reflection towards that of the LO-I branch. The
AC model reads |Gamma| 0.05 to 0.30 over the cap corners for the re-centred
variants, against 0.45 to 0.57 as built. If the re-centred hybrid does not
also give 10 dB in FM, the LO-I balun is set for it next, since LO-I's load
does not change with the mode.

The passives bench reads the LO port in both modes from a 12 ns run at
-3 dBm. It takes the 12 GHz parts of v(lo) and of the source behind the
50 ohm resistor, and Gamma = (V - 50 I)/(V + 50 I).

### As built

Every op row holds from -6 to 0 dBm at every corner. At 0 dBm the top-gate
peak reaches 1.463 V and the lowest x/y 0.179 V, both at slow_cold, and
every gain row holds at the LO ends. Three rows are missed and pending. LO-Q
moves 17.8% to 23.3% between the cap corners, because the lag near 155 deg
that x/y needs comes from a detuned LO-Q branch. The LO port return loss
reads 4.4 to 7.7 dB in SHM and 5.2 to 10.0 dB in FM for the same reason.
The lower LO-I costs SHM gain (-2.12 dB at slow_hot against -0.83 dB in
release 1.0), and the SHM gain still rises about 0.8 dB per dB of LO at
typical. The figures, their runs and the attempts are in the design notes
(LO window).

### RF port match

The RF port must return at least 10 dB in both modes at every corner, read
as the large-signal reflection at the carrier in the conversion runs. With
the balun alone it read 9.0 dB in SHM (32-24j ohm at 24.1 GHz, typical) and
12.5 dB in FM (58+25j ohm at 12.1 GHz). The series resistance lies near
50 ohm in both bands (32 and 58 ohm), so only the series reactance is
corrected. A series LC ahead of the balun primary, resonant at 17.2 GHz
between the bands (0.323 nH with the flat Q of the balun's windings and a 265 fF cap_cmim), adds -25 ohm at 12.1 GHz and
+24 ohm at 24.1 GHz and nothing at the band centre. It leaves the 11-25 GHz
loss below 2 dB. Its inductor dissipates about 0.6 dB at 24.1 GHz, and the
better match returns about 0.47 dB (0.14 dB net by hand, 0.21 dB in the run
at typical). The cap corner moves its resonance by about 5 %.

| Figure, series LC on the release 1.0 LO hybrid | Worst over the five corners |
|---|---|
| RF return loss, SHM | 14.6 dB (slow_hot) |
| RF return loss, FM | 13.4 dB (slow_hot) |
| Balun loss, 11 to 25 GHz | 1.76 dB (slow corners, 25 GHz) |
| SHM gain | -0.85 dB (slow_hot) |

### I/Q pair

figduo_lohybrid_iq keeps its release 1.0 design. Its rows (phase, amplitude,
conversion in both modes) stay as they are.

### Checks of the LO window

| Check | Bench | Where |
|---|---|---|
| top-gate peak, x/y, vdd - vg2 at 0 dBm | op, `alo` 0.6317, iref 45 and 55 uA | five corners, 10 runs |
| x/y and vdd - vg2 at -6 dBm | op, `alo` 0.3166, iref 50 uA | five corners, 5 runs |
| SHM and FM gain at -6 and 0 dBm | conv_shm and conv_fm | typical and slow_hot, 8 runs |
| LO-Q at cap wcs and bcs, change in % | passives, the deck switches the kit's cap parameters with the corner's devices | five corners |
| LO port return loss, SHM and FM | passives | five corners |
| SHM gain spread over the corners and crossings | make crossings (outside CI) | five corners and eight crossings |

The op runs add about 12.5 CPU minutes (15 runs of about 50 CPU s) and the
conversion runs about 8 runs of 80 CPU s. The crossings cover both supply
ends at both temperature ends, with bcs passives under slow devices and wcs
passives under fast devices. The SHM gain over the five corners and those
crossings together is budgeted at 4 dB.

The frozen-phase benches (loop_tia, loop_cm, gate_load) hold LO-Q behind
LO-I by the lag built at the gates, re-measured after this change, in place
of 90 deg.

## Layout

layout/figduo_core.tcl draws figduo_core in Magic from the kit's device
generators: both quads, the common-gate pair, the PMOS load and R1-R2
(3530 um2). Each quad is one row with its LO gates in an ABBA pattern and
dummies at both ends. The bottom quad's x drains lie left of the centre line
and its y drains right of it, and the top row holds M11, M5, M6 | M7, M8, M12
the same way, so x and y stay short. The cross-coupled outputs run on two
mirror-image Metal5 tracks.

Each LO pair is fed from the centre line of the core, where its pins sit.
LO-I runs on two Metal3 tracks below the bottom row and LO-Q on two above the
top row. The outer devices of a quad take their gate stubs at the inner end
of their gate bus and the inner devices at the outer end, so the LO-I tracks
are 13.4 and 10.8 um long and the LO-Q tracks 10.4 and 7.7 um. The line with
the longer track runs nearer the row and its partner gets the longer stubs,
which balances the pair. The RF source tracks run on Metal5 below the LO-I
tracks, and vb and vcm run about 2 um clear of the LO-Q pair, so that neither
loads one side of it. In `signoff sim signoff/figduo_core.toml gate_load` at
the five corners (extracted core) the wiring adds at most 14.5 fF to an LO-I
line and 9.8 fF to an LO-Q line, and p and n lie within 0.32 fF. Every device
of both NMOS rows has two Metal4 risers on its source and two on its drain,
because M11 and M12 carry the whole core current in FM. The PMOS load sits in its own n-well ring, and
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
| SHM gain spread over the corners and the crossings | 4 dB | |
| LO power over which every row holds | -6 to 0 dBm at every corner | project rows |
| LO-Q swing, -3 dBm | at least 0.7 V at every corner, at most 1.35 V at 0 dBm and fast_cold | project rows at 0.6 V |
| LO-I swing, -3 dBm | at least 0.62 V at every corner, near 0.9 V at 0 dBm and fast_cold | project row at 0.6 V |
| LO-Q change between cap wcs and bcs, same devices | at most 10% | project row |
| LO port return loss, each mode, -3 dBm | at least 10 dB (0.316) at every corner | |

## I/Q pair

figduo_iq is two FIGDUO channels on one RF port and one LO port, for a
receiver that needs I and Q at the IF. It is a second top cell. figduo, the
single mixer, stays as it is and carries every row of the specification.

### Where the quadrature comes from

The LO is 12 GHz in both modes. A core whose LO is delayed by an angle theta
moves its FM IF by theta and its SHM IF by 2 theta, because the subharmonic
core commutes at the product of LO-I and LO-Q. No single angle gives 90 deg in
both modes: 90 deg turns SHM by 180 deg, and 45 deg turns FM by only 45 deg.
Both cores therefore share loip/loin and loqp/loqn exactly, and the
quadrature is made at the RF. Both modes convert with the RF above the LO
(RF = LO + IF and RF = 2 LO + IF), so an RF that lags by 90 deg gives an IF
that lags by 90 deg, in either mode.

### Blocks of the pair

```
 rf (50 ohm) -> figduo_rfquad -> coupled port, trim -> rfi -> figduo_rfbalun -> core I
                               -> through port      -> rfq -> figduo_rfbalun -> core Q
                               -> isolated port into 50 ohm
 lo (50 ohm, 0 dBm) -> figduo_lohybrid_iq -> loip/loin, vg1 -> bottom quads of both cores
                                          -> loqp/loqn, va  -> top quads of both cores
 channel I and channel Q: figduo_bias, figduo_mode, figduo_core, figduo_rail,
                          two figduo_tia, figduo_cmfb, as in figduo
```

| Block | Contents | View |
|---|---|---|
| figduo_rfquad | coupled-line quadrature hybrid, quarter wave at 17.8 GHz, six lumped sections, isolated port in 50 ohm rppd, a 0.27 ps trim and a series resonator on the coupled port | model |
| figduo_lohybrid_iq | figduo_lohybrid with both balun secondaries shortened for two cores and their LO routes | model |
| figduo_iq | rfquad, two RF baluns, one LO hybrid, estimated LO route loads, two channels | schematic, cores extracted |

A coupled-line hybrid keeps its two outputs 90 deg apart at every frequency
in the lossless case, so one quarter-wave section centred between the bands
serves both. Its line capacitances are the kit's cparasitic, so they follow
the cap corner. Equal reflections from the two balun inputs leave through the
isolated port, so Q against I does not follow the core's input impedance. A
plain pair of high-pass and low-pass arms was dropped at review (IQ-1),
because it has no isolated port and its phase moved 26 deg with the real load.

The load of each output is the RF balun with its core, which the passives
bench represents by 280 ohm and 26 fF differential at the quad sources. The
lines hold nearly the same Q in both bands, so the phase error that is left
comes from the cap corners, which turn the two bands opposite ways. Two elements on the coupled
port centre it. A 13.7 pH and 5.5 fF section (0.27 ps, about 40 um of route)
sets the I arm's phase in both bands. A series 57.3 pH and 1.99 pF resonator
at 14.9 GHz is capacitive at 12.1 GHz and inductive at 24.1 GHz, so it splits
the corner spread evenly between the bands. In `signoff sim
signoff/figduo.toml conv_iq_shm` and `conv_iq_fm` at the five corners
(extracted cores, lumped passives), the phase error reads -2.13 to +2.65 deg
and Q against I -0.32 to +0.27 dB. The routes from the hybrid to the two
baluns must match within 20 um (1.2 deg in SHM) apart from the trim.

The two cores double the gate load on both LO baluns (44 fF differential on
LO-I, 34 fF on LO-Q in SHM). At the same LO power the swing would fall by
3 dB, since the balun's loss sets the tank resistance. The pair's LO port
therefore takes 0 dBm, so that each core sees the -3 dBm that drives one core.
With both secondaries at half the inductance and half the series R, the
primary sees the same impedance as in figduo, and the gates swing as in figduo.
The hybrid sits at the centre of a symmetric LO tree. figduo_iq holds an
estimated 100 um of 2 um Metal5 from the tree to each core on every LO line
(7 fF to vss for each core). With that load the halved secondaries left
0.74 V of LO-I and 0.60 V of LO-Q at typical, so they were shortened by a
further 13% (LO-I) and 15% (LO-Q), which gives 0.86 and 0.67 V, as in figduo.
The LO-on conversion runs of the pair print both swings.

Each channel keeps its own figduo_bias with its own 50 uA reference pin
(ibias_i, ibias_q), and its own figduo_mode. vg1 and va are the centre taps of
the shared LO baluns, so the two bias blocks' vg1 outputs are tied, and so are
the two mode blocks' va outputs. Each bias block drives vg1 through its
6.2 kOhm divider, so the tied node settles at the mean of the two. In SHM each
mode switch joins its channel's vg2 to va, so vg2 of the two channels is tied
through two pass gates. vb and every IF node stay inside their channel.
bias_en, shm_en and fm_en are shared.

### Ports of the pair

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V, both channels |
| rf | input | RF, 50 ohm |
| lo | input | LO, 12 GHz, 0 dBm, 50 ohm |
| ifi_p, ifi_n | output | I channel IF, 50 ohm each side |
| ifq_p, ifq_n | output | Q channel IF, 50 ohm each side |
| ibias_i, ibias_q | input | 50 uA reference for each channel |
| bias_en, shm_en, fm_en | input | as in figduo |

### Budgets of the pair

| Quantity | Budget |
|---|---|
| Loss of figduo_rfquad into each balun, beyond the 3 dB division | about 1 dB |
| Gain of each channel, typical | the single mixer's less about 4 dB: -3 dB SHM, +4.7 dB FM |
| Amplitude of Q against I, every corner | within 1 dB in each mode |
| Phase of Q against I, every corner | -90 deg within 5 deg in each mode |
| Supply power | 16.2 mW at typical, 20.3 mW at fast_hot (14.3 and 18.1 mW in run 7) |

An amplitude error of 1 dB with a phase error of 5 deg still rejects the
image by about 23 dB. The pair draws twice the single mixer's current, so its
supply row holds it at twice the specification's 15 mW, at typical.

### Benches of the pair

bench/conv_iq_shm.sp and bench/conv_iq_fm.sp run the whole pair like the
conversion benches: LO ramped over 20 ns, 70 ns in all, RF -40 dBm at 24.1 or
12.1 GHz, four IF loads of 50 ohm through 1 nF. They use trapezoidal
integration with reltol 1e-3 and a 2 ps step, which read the single mixer's
SHM gain at typical 0.002 dB away from the project's options (gear, 1e-4,
1 ps) in 38% of the CPU time. figduo.iq takes the coherent FFT of each
channel's differential IF at 100 MHz over the last 10 ns and prints the gain
of each channel, the amplitude of Q against I in dB, and the phase error,
which is the phase of Q against I plus 90 deg. It also prints both LO swings
and the supply power. The project rows hold the phase error within 5 deg and
the amplitude within 1 dB in each mode at every corner, and the supply power
at typical. One run holds two extracted cores, about 190 CPU s. The ten runs
fill the cores that the mode change leaves free. bench/power_down_iq.sp holds
the pair's standby current at every corner, with vg1 and va tied.

bench/mode_change_iq.sp runs the pair through the same FM to SHM to FM
sequence under the controller as figduo's mode change, and prints the steps
of each channel. It runs outside CI (`make iq-mode-change`), because one run
takes about 24 min at a corner and would start after figduo's, past the 30
minutes that CI aims at. doc/notes.md records its figures at typical and
slow_cold.
