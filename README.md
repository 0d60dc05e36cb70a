# gomflamectia

gomflamectia is a microwatt capacitive transimpedance amplifier (CTIA) readout channel in SKY130 for a solar-blind UV
photodiode or avalanche photodiode in an industrial burner-safety chip. The detector anode feeds a drain-extended
NMOS limiter in common gate, whose source is the integrator's summing node. The integrator integrates the detector
current on one of four feedback capacitances (50, 150, 350 and 450 fF), and a class-AB flipped voltage follower
drives the 2 pF ADC load. The channel runs from 1.7 to 1.95 V over -40 to 85 C on 11.7 uW at 1.8 V.

The integrator output resets to 1.1 V (VREF) and ramps down by up to 0.8 V. When it saturates, the summing node
rises, the limiter turns off and the detector current charges the anode upwards, so the reverse bias falls below
breakdown and an avalanche is quenched. The limiter gate is held above VDD by a replica servo powered from the
detector-bias pin VHV, so the limiter carries the same current at every corner, and a clamp input of that servo
holds the summing node once the integrator has saturated.

```
          VHV (detector bias, up to 9 V)
           |                 |
       [detector]      +-----+------------------------+
           | DET       | ctia_limiter                 |
           +---------->| MLIM (drain-extended) --> IN |
                       | replica + error amp: VGL     |
                       +-----+------------------------+
                             | IN (summing node, 1.1 V)
                 +-----------+-----------+
                 | ctia_bank: 1, 2, 6    |   G1, G2, RST
                 | units, T-switch reset |
                 +--+-----------------+--+
                    |                 |
               IN --+--[-] ctia_amp --+-- VINT --> ctia_buffer --> OUT --> 2 pF
          VREF -------[+] class AB                                   ADC load
                 ctia_bias (beta multiplier, res_high_po) -> IBAMP, IBBUF, IBLIM, EN
```

## 1 Results

The table below gives each row of the specification with its figure at the typical corner and its worst over the
three corners. The figures are simulated on the schematic netlists (xschem leaf cells with junction areas and
estimated wire loads). Nothing is extracted yet, and the model is not built yet.

| Row | Limit | Typical (tt) | Worst of tt, ss_cold, ff_hot | Basis | Status |
|---|---|---|---|---|---|
| function_tt, gain against 1/C nominal | at most 5% | 2.13% | (tt only) | schematic | met |
| function, gain against the corner's own 1/C | at most 5% | 2.13% | 2.35% (ff_hot) | schematic | met |
| ratio_c2_c1, 10 mismatch samples | 2.91 to 3.09 | 3.001 to 3.020 | 2.994 to 3.020 | schematic, not extracted | met on the schematic |
| ratio_c3_c1, 10 mismatch samples | 6.79 to 7.21 | 7.007 to 7.044 | 6.979 to 7.044 | schematic, not extracted | met on the schematic |
| ratio_c4_c1, 10 mismatch samples | 8.73 to 9.27 | 9.010 to 9.058 | 8.974 to 9.058 | schematic, not extracted | met on the schematic |
| ramp_inl, 450 fF over 0.8 V | at most 0.5% | (ss_cold only) | 0.030% (ss_cold) | schematic | met |
| slope_3u | at most 5% | 2.03% | 6.99% (ff_hot) | schematic | missed at ff_hot |
| slope_6u (stretch) | at most 5% | 2.46% | 13.9% (ss_cold) | schematic | missed |
| clamp_vin | at most 1.95 V | 1.455 V | 1.531 V (ff_hot) | schematic | met |
| quench_time | at most 5 us | 4.01 us | 4.08 us (ff_hot) | schematic | met |
| reset_settle | at most 2 us | 1.42 us | 1.49 us (ss_cold) | schematic | met |
| power, 1.8 V, 27 C | at most 13 uW | 11.70 uW | (tt only) | schematic | met |
| read_noise (stretch), estimated from .noise | at most 150 e | 1098 e | 1323 e (ff_hot) | schematic | missed |
| pm_integrate, 450 fF | at least 45 deg | 51.6 deg | 48.6 deg (ff_hot) | schematic | met |
| pm_reset, worst of four ranges | at least 45 deg | 50.5 deg | 49.6 deg (ff_hot) | schematic | met |
| pm_buffer, estimated from step overshoot | at least 45 deg | 56.1 deg | 54.2 deg (ff_hot) | schematic | met |
| bias_startup | at most 10 us | 1.11 us | 2.35 us (ss_cold) | schematic | met |
| ptc_gain | at most 3% | not built | | model | open |
| model_slope | at most 2% | not built | | model | open |

Every figure comes from one run of `signoff run signoff/ctia.toml`, made by `.ci/run` in a fresh clone on
2026-12-22 with the cells as committed. The specification asks for the range ratios on the extracted bank; until the
bank is drawn they are held on the schematic. Rows that are not met are listed with their reasons in
`signoff/pending`.

![1 nA ramps at OUT on the four ranges, typical corner](doc/ramp_tt.png)

The plot is drawn by `make sim` (`benches/plot_ramp.py` from the function bench at tt, schematic).

## 2 Pins

The channel (`netlist/ctia_channel.spice`) has the following pins.

| Pin | Type | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.95 V | core supply |
| VHV | supply | 3.3 to 9 V | limiter gate servo, at most 50 nA while integrating |
| DET | analog input | 0 to VHV | detector anode, limiter drain |
| VREF | analog input | 1.1 V | integrator reference, drives gates and switch midpoints only |
| RST | digital input | CMOS, VDD | high resets the integrator to VREF |
| G1, G2 | digital input | CMOS, VDD | range: C = 50 + 100 G1 + 300 G2 fF, changed only in reset |
| EN | digital input | CMOS, VDD | low powers every block down and turns the limiter off |
| OUT | analog output | 0.8 V span | buffer output into the 2 pF ADC load |

## 3 Set-up

The kit (sky130A under `PDK_ROOT`), ngspice, xschem and `signoff` must be installed. Then:

```
python3 -m pip install -r requirements.txt
make test
```

`make sim` runs the function bench at the typical corner and draws the ramps of the four ranges into
`doc/ramp_tt.png`. `bash .ci/run` is what CI runs: it installs what it uses and calls `make test`, which builds the
netlists, runs the project's own tests (pytest), runs `signoff run` on `signoff/ctia.toml` and prints
`signoff/pending`.

## 4 Sign-off

The project needs `signoff`, the group's sign-off tool, which is not part of this repository. It judges every row
of the specification on the benches at the typical, slow-cold and fast-hot corners, with a fixed-seed mismatch run
for the range ratios, and re-runs the planted fault. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is on the list of open items, `signoff/pending`.

## 5 Files

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| `xschem/` | the five leaf cells: ctia_bias, ctia_limiter, ctia_amp, ctia_bank, ctia_buffer |
| `netlist/` | the channel in SPICE |
| `benches/` | ngspice decks, the detector model, the measurement script and the ramp plot |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the open items |
| `tests/` | pytest tests of the measurements, and the planted fault in `faults/` |
| `doc/` | design review, design failures, plots |
