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

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V rail and ground |
| rf | input | RF from a 50 ohm source |
| lo | input | 12 GHz LO from a 50 ohm source, -3 dBm |
| if_p, if_n | output | IF, 50 ohm per side through a DC block |
| ibias | input | 50 uA bias current into the chip |
| bias_en | input | enables the bias (high) |
| shm_en | input | subharmonic mode (high) |
| fm_en | input | fundamental mode (high) |

Assert exactly one of shm_en and fm_en while bias_en is high.

## Results

Every figure below comes from the schematic (every block on transistors, the
balun and hybrid as lumped models) in run 3, a `signoff run
signoff/figduo.toml` of the first cut. The worst corner is given with the
range over typical, slow_cold, slow_hot, fast_cold and fast_hot.

| Row | Limit | Worst | Corner | Range | Status |
|---|---|---|---|---|---|
| Subharmonic gain, 24.1 GHz | at least -8 dB | 0.70 dB | slow_hot | 0.70 to 7.64 dB | met |
| Fundamental gain, 12.1 GHz | at least -4 dB | 7.42 dB | slow_hot | 7.42 to 11.99 dB | met |
| Subharmonic gain spread | at most 4 dB | 6.94 dB | all | | open |
| 2LO at the RF port, 20 mismatch samples | at most -38 dBm | -58.1 dBm | typical | -89.9 to -58.1 dBm | met |
| IF buffer loop phase margin | at least 50 deg | 106 deg | fast_cold | 106 to 135 deg | met |
| Common-mode loop phase margin | at least 50 deg | 70 deg | fast_cold | 70 to 81 deg | met |
| Start-up to 10 mV | at most 1000 ns | 289 ns | slow_cold | 116 to 289 ns | met |
| Supply power | at most 15 mW | 10.3 mW | typical | | met |
| Subharmonic IIP3 (model) | at least -5 dBm | | | | not built |
| Model against transistors | at most 1 dB | | | | not built |

Every row not met and every part not built yet is listed in
signoff/pending with its reason. doc/budget.md holds the sizing table and the
gain budget, and doc/notes.md the design failures met so far.

## Running

You need ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Python 3 with
numpy and scipy, and `signoff`, the project's sign-off command. Only a
`signoff run` whose last line reads SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make sim` | runs both conversion benches at typical and prints their figures |
| `make test` | runs the measurement tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make gm_map` | remakes the sizing tables in doc/gm_map |
| `.ci/run` | installs what CI needs and calls `make test` |

## Run time

Run 3 took 2 min 8 s of wall time and 13 min 6 s of CPU time on 8 cores.

| Bench | CPU time at typical (s) |
|---|---|
| conv_shm | 44 |
| conv_fm | 45 |
| lo2_leak, per mismatch sample | 12 |
| loop_tia, eight frozen states | 5 |
| loop_cm, eight frozen states | 5 |
| startup | 6 |
| power, both modes | 52 |
| op | 17 |
| passives | 14 |

Each bench was timed once at typical with `signoff sim` on one core. CI
(`.ci/run` on a clean clone, empty HOME) took 2 min 22 s of wall time.
