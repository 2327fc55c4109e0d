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
 ibias -> figduo_bias -> vg1 (LO-on replica), vg2 (stacked replica), ibcm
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
| figduo_bias | circuit/figduo_bias.spice | LO-on replica for vg1, stacked replica for vg2, PMOS mirror, filters, enable | schematic |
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

The buffer stays one inverter per side with its rppd feedback resistor, and
its current no longer follows the supply:

- Both buffers' PMOS sources share one internal rail, fed from vdd by a PMOS
  header that carries a current copied from the bias mirror, and so from the
  ibias reference. The differential IF currents of the two sides cancel in
  the shared rail, so the rail needs no bypass for the wanted signal. A
  cap_cmim on the rail holds it for the common-mode loop and the 2LO.
- The header is sized so that it just leaves saturation at slow_cold
  (1.08 V, -40 C), where the inverters are sized for the gain. At every
  other corner it limits the current near the slow_cold value, so gm, and
  the transimpedance with it, stays within the 1 dB buffer allowance.
- The trip-point replica in figduo_cmfb sits on its own header, carrying the
  same scaled current, so that its trip point follows the buffers' lowered
  rail.
- The 2LO filter is a cap_cmim of about 1.5 pF from each buffer output to vss
  (about -21 dB at 24 GHz). It is part of the buffer loop, which loop_tia
  measures with it.
- With bias_en low the header turns off, and the rail and the buffer outputs
  are pulled to vss. The inputs follow through the feedback resistors, so no
  node floats and no current flows.

loop_tia prints the loop gain at 100 MHz (the lowest over the frozen states)
as loop_gain_if beside the margin and the transimpedance. The buffer's current
at typical falls from 3.2 mA to about 1.2 mA per side, which pays for the
bias changes below.

### Core: the LO-on current held by its replica

In the first cut vg1 comes from a bottom-quad replica near threshold
(2 uA/um), which tracks the threshold voltage. With the LO on the quad's
devices run far above threshold at the LO peaks, where the current falls with
temperature and with the slow process. The rest point is held and the LO-on
current is not.

The new vg1 copies the LO-on point. A replica device of the bottom quad's
kind (L 0.13 um) carries a current density near that of an on-device at the
LO peak, and vg1 is taken a fixed drop below its gate: vg1 = VGS(replica) -
I_s R_s. The drop R_s I_s is about the LO-I amplitude at one gate (0.45 V),
made by an rppd resistor and a copy of the reference current. At hot and slow
corners the replica's VGS rises, so vg1 rises and the LO-on current holds.
The target is an LO-on mean current within 10% of 2.4 mA at every corner,
read from loop_tia core_ma and power. At slow_cold the current falls from
2.64 mA toward 2.4 mA, which also lowers the top quad's VGS and lifts x/y.

### Power-down

With bias_en low the whole IP is off: vg1 and vg2 at vss, va and vb at vss,
the error amplifier and its trip replica off with vcm pulled to vdd (load off),
and the buffers off as above. The bench power_down measures the current into
the IP's own vdd pin through a 0 V source with the LO on, and prints the ibias
pin current beside it. Project row: at most 50 uA at every corner.

### Settled conversion runs

The conversion benches ramp the LO envelope over 20 ns, so that the DC blocks
(1 nF into 50 ohm, 50 ns) follow the LO-on shift of the common mode instead of
taking a 100 mV kick. The settle rows are tightened to 0.1 dB.

## Budgets

| Quantity (typical unless named) | Budget | Limit |
|---|---|---|
| Core mean current, LO on, every corner | 2.4 mA within 10% | |
| Buffer current, each side, every corner | about 1.2 mA, held by the header | |
| Amplifier, replicas and bias | 0.8 mA | |
| Supply power, either mode | 9 mW | at most 15 mW |
| Buffer loop phase margin, every state | 60 deg | at least 50 deg |
| SHM spread by block, schematic | balun 0.5, buffer 1.0, core 2.0 dB | 3.5 dB in all |
| 2LO at each IF load | at most -40 dBm at every corner | project row |
| Current into vdd with bias_en low | at most 50 uA at every corner | project row |
| SHM gain spread over the corners | 3.5 dB schematic, 4 dB extracted | at most 4 dB (2.5 stretch) |
