# gomflamectia

gomflamectia is a microwatt capacitive transimpedance amplifier (CTIA) readout channel in SKY130 for a solar-blind UV
photodiode or avalanche photodiode in an industrial burner-safety chip. The detector anode feeds a drain-extended
NMOS limiter in common gate, whose source is the integrator's summing node. The integrator integrates the detector
current on one of four feedback capacitances (50, 150, 350 and 450 fF), and a class-AB flipped voltage follower
drives the 2 pF ADC load. The channel runs from 1.7 to 1.95 V over -40 to 85 C on 11.4 uW at 1.8 V while
integrating. EN low powers it down: with EN low and RST low, 20.4 nA or less; with RST high, about 67 nA at ff_hot.

The integrator output resets to 1.1 V (VREF) and ramps down by up to 0.8 V. The limiter gate is held above VDD by a
replica servo powered from the detector-bias pin VHV, so the limiter carries the same current at every corner. When
the integrator saturates, the summing node rises, and once it passes VREF + 0.15 V a quench trip pulls the limiter
gate to VSS. The limiter is then off, the detector current charges the anode upwards, and the avalanche dies as the
reverse bias falls below breakdown. The next reset lifts the gate again in about 1 us, which keeps the detector off
while a quench that the reset interrupted ends.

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

The table below gives each row of the specification, and the project's own rows, with every cell drawn and extracted,
and from the model. The [datasheet](doc/datasheet.rst) gives the pins, operating conditions, timing,
margins, power by block, noise, curves and open items.

| Row | Limit | Extracted cells, worst (corner) | Status |
|---|---|---|---|
| function_tt, gain against 1/C nominal | at most 5% | 1.66% (tt only) | met |
| function, gain against the corner's own 1/C | at most 5% | 2.72% (ff_hot) | met |
| function on the drawn channel (whole-channel extraction) | at most 5% | 3.67% (ff_hot) | met |
| slope_3u on the drawn channel, ff, 1.7 V, -40 C, low passives (project) | at most 5% | 3.01% | met |
| ratio_c2_c1, 10 mismatch samples a corner | 2.91 to 3.09 | 2.979 to 3.005 | met |
| ratio_c3_c1 | 6.79 to 7.21 | 6.948 to 7.036 | met |
| ratio_c4_c1 | 8.73 to 9.27 | 8.933 to 9.046 | met |
| ramp_inl, 450 fF over 0.8 V at VINT | at most 0.5% | 0.028% (ss_cold only) | met |
| slope_3u, at OUT | at most 5% | 3.40% (ss_cold) | met |
| slope_6u (stretch) | at most 5% | 26.4% (ss_cold) | missed |
| clamp_vin | at most 1.95 V | 1.400 V (ff_hot) | met |
| quench_time | at most 5 us | 3.98 us (ss_cold) | met |
| reset_settle | at most 2 us | 1.77 us (ss_cold) | met |
| power, 1.8 V, 27 C | at most 13 uW | 11.42 uW (tt only) | met |
| read_noise (stretch), estimated from .noise | at most 150 e | 1067 e (ff_hot) | missed |
| pm_integrate, 450 fF | at least 45 deg | 50.3 deg (ss_cold) | met |
| pm_reset, worst of four ranges | at least 45 deg | 64.9 deg (ss_cold) | met |
| pm_buffer, estimated from step overshoot | at least 45 deg | 54.2 deg (ff_hot) | met |
| bias_startup | at most 10 us | 3.56 us (ss_cold) | met |
| ptc_gain, model | at most 3% | 0.50% (tt) | met |
| model_slope, model | at most 2% | 0.049% (ff_hot) | met |
| pedestal (project), 10 samples a corner; extracted cells with lumped loads, on the drawn channel the step is larger (29.9 mV at ss_cold on 50 fF, outside CI) | at most 30 mV | 25.9 mV (ss_cold) | met |
| pm_release (project), worst of four ranges | at least 45 deg | 57.3 deg (ss_cold) | met |
| ramp_inl_out (project), INL at OUT | at most 0.5% | 0.279% (ff_hot) | met |
| slope_buffer (project), buffer's share of slope_3u | at most 2% | 1.88% (ff_hot) | met |
| pm_buffer_ramp (project), buffer margin on a 6.7 V/us fall | at least 60 deg | 60.4 deg (ss_cold) | met |
| first_frame_after_enable (project) | at most 5% | 0.005% (tt) | met |
| frame_after_saturation (project) | at most 5% | 0.035% (ff_hot) | met |
| standby (project), VDD current with EN low | at most 100 nA | 20.4 nA (ff_hot) | met |
| psrr (project), VDD to VINT at 100 kHz on 50 fF | at least 40 dB | 18.9 dB (tt) | missed, in signoff/pending |
| pm_servo (project), VGL servo, integrating and in reset | at least 45 deg | 49.8 deg (ff_hot) | met |
| quench_time_low_supply (project), ff, 1.7 V, 85 C, low passives | at most 5 us | 3.74 us | met |

The figures come from `signoff run signoff/ctia.toml` of 2026-12-25, 00:08, on the circuit and layout of commit 3a5e715, with all five cells
simulated from Magic's extraction of their drawn layout (every capacitance kept) and the nets between them loaded as
the drawn channel's extraction gives. It ended in SIGNOFF OPEN: every row is met but psrr, which stands in
`signoff/pending`, and both planted faults are caught. The model rows come from the model bench in the same run. The
drawn channel's two rows come from `signoff run signoff/ctia_channel.toml` on the same commit, on the flat extraction
of the whole channel (SIGNOFF PASS). The CI run at the end of this work repeats both. A run with every cell from its
schematic was not repeated.
Rows that are not met, and the plan's budgets that are not, stand with their reasons in `signoff/pending`.

The project adds rows of its own to the specification's: `pedestal` (the step of VINT's start level when the reset
switch opens, at most 30 mV, 10 mismatch samples at every corner), `pm_release` (phase margin in the release state,
RST low with the reset switch still closed), `ramp_inl_out` (INL at OUT), `slope_buffer` and `pm_buffer_ramp` (the
buffer on the fast ramp), `first_frame_after_enable`, `frame_after_saturation`, `standby`, `psrr` (VDD ripple of
100 kHz to VINT on 50 fF, at least 40 dB), `pm_servo` (the VGL servo's margin) and `quench_time_low_supply` (the
quench row at ff, 1.7 V, 85 C with the low passives). `signoff/ctia_channel.toml` adds `slope_3u_drawn`, the slope row
at OUT on the flat extraction of the drawn channel at ff, 1.7 V, -40 C with the low passives, where the integrator has
the least margin and the nets between the cells couple to each other as drawn. Each drawn cell also
has a row on the block alone in its own configuration, described in the [layout notes](doc/layout.rst).

![1 nA ramps at OUT on the four ranges, typical corner](doc/ramp_tt.png)

The plot is drawn by `benches/plot_ramp.py` from the function bench at tt with the core extracted, in the
datasheet run of 2026-12-25 on commit 3a5e715 (the commands of `make datasheet`, run one by one).

![ctia_bank as drawn](doc/layout_ctia_bank.png)

The pictures of the five drawn cells and of the channel (90.9 x 590.1 um, the pitch of a later array) are made by
`make pictures` from their GDS (`layout/plot_layout.py`).

## 2 Pins

The pins, their ranges and the enable and reset timing are given in sections 3 and 5 of the datasheet.

## 3 Set-up

The kit (sky130A under `PDK_ROOT`), ngspice, xschem, Magic, Netgen, KLayout and `signoff` must be installed. Then:

```
python3 -m pip install -r requirements.txt
make test
```

`make layout` runs the five cells' Magic scripts into `build/layout/`, `make channel` assembles the channel from them,
and `make wiring` prints the capacitance that the channel adds to each net between the cells. `make sim` runs the function bench at the typical
corner and draws the ramps of the four ranges into `doc/ramp_tt.png`. `make crossings` runs each block's shortest
bench at the crossings of the operating ranges, outside CI, and the figures are recorded in the [crossings
notes](doc/crossings.rst). `make datasheet` runs the benches behind the datasheet's curves and tables (ramps,
model, slope sweep, quench, power by block) and draws the curves, and `make records` writes the long model records
at `CORNER`. `bash .ci/run` is what CI runs: it installs what it uses and calls `make test`, which builds the
netlists, the layouts and the channel, runs the project's own tests (pytest), runs `signoff run` on
`signoff/ctia.toml`, on the five cell configurations and on `signoff/ctia_channel.toml`, and prints `signoff/pending`.

## 4 Sign-off

The project needs `signoff`, the group's sign-off tool, which is not part of this repository. It judges every row
of the specification on the benches at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch runs
for the range ratios and the start-level step. For the drawn cells it requires zero DRC errors in the kit's KLayout
deck and in Magic's full rules, an LVS match, and simulates their extracted netlists. It re-runs the planted faults:
a wrong finger count in the bias mirror (caught on the power row), the buffer's input device with its body on VDD (caught on function_tt, and it moves the model's buffer gain from 0.979 to 0.825), and an IN strap drawn over the VINT bottom plate
in the bank's layout script (caught on the bank's coupling row). Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items,
`signoff/pending`.

## 5 Files

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| `xschem/` | the five leaf cells: ctia_bias, ctia_limiter, ctia_amp, ctia_bank, ctia_buffer |
| `netlist/` | the channel in SPICE |
| `layout/` | Magic Tcl scripts of ctia_limiter, ctia_amp and ctia_bank, and the picture script |
| `benches/` | ngspice decks, the detector model, the measurement script and the ramp plot |
| `signoff/` | the sign-off configurations, the copies of the locked limits and the open items |
| `crossings/` | the configuration of the crossing runs |
| `model/` | the Python model of the channel (transfer, noise, photon transfer) and the model bench |
| `tests/` | pytest tests of the measurements, and the planted faults in `faults/` |
| `doc/` | the datasheet, design review, design failures, crossings, layout notes, curves and their script |
