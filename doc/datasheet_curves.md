# Curves for the datasheet

The datasheet's plots are drawn from curves that the benches leave beside their figures. Each
bench run writes a few small CSV files into its own run folder, which signoff keeps under
`build/signoff/antq/spec/BENCH/CORNER` for `signoff run` (`CORNER_sample_N` for a mismatch sample)
and under the `--out` folder for `signoff sim`. Nothing in these files is judged. The printed
figures are unchanged and remain the only thing the rows read.

## Files in a run folder

Every file has one header line and one row per point, with nine significant digits (six for the
DAC, which writes from ngspice).

| bench | file | columns |
|---|---|---|
| filter | sparameters.csv | frequency_hz, s21_db, s11_db |
| filter | trim_sweeps.csv | sweep, bias_code, frequency_code, midpoint_hz, picked |
| filter | trim_bias.csv | frequency_code, bias_code, loss_db, held |
| stability, zin, zin_wide | re_zin.csv | frequency_hz, re_zin_res1_ohm, re_zin_res2_ohm |
| dac | dac_current.csv | code, current_a |
| dac | dac_dnl.csv | code, dnl_lsb |
| dettrim | detector_law.csv | power_dbm, rfin_reading_v, rfout_reading_v |
| dettrim | detector_flatness.csv | frequency_hz, relative_db |

`sparameters.csv` is the filter bench's main AC sweep (0.5 to 5 GHz, 901 points) at the held codes
and at the corner's supply and temperature, the same sweep that gives the centre frequency,
bandwidth, loss and S11 rows.

The two trim files record the trim's own path, so they are at 27 C and 1.2 V with the corner's
process and passives. `trim_sweeps.csv` holds the 3-dB midpoint of every frequency code in both
sweeps of the trim. Sweep 1 runs at bias code 0 and sweep 2 at the held bias code, and `picked`
is 1 on the code that each sweep picked. A code whose 3-dB edges do not both fall inside the
sweep has no midpoint and no row. `trim_bias.csv` holds the loss at 2.44 GHz of every bias code
that the search tried, at the frequency code picked by sweep 1, and `held` is 1 on the bias code
that the trim held.

`re_zin.csv` is Re(Zin) of each resonator alone at trim code + 2, 400 points a decade from 0.1 to
10 GHz (to 40 GHz for zin_wide). No file is written when trim code + 2 lies beyond the DAC.

The DAC deck writes its two files only when all of its own checks pass. `dac_current.csv` is the
supply current at the settled end of every code, and `dac_dnl.csv` the DNL of the step into each
code from 1 to 31, the same values that give `dnl_max_lsb`.

## Drawing the plots

With a Python that has matplotlib,

    make datasheet-plots PYTHON=/path/to/python

reads the last whole sign-off run in build/signoff/antq, the compression sweeps in
build/compression (one `CORNER.csv` each, with columns pin_dbm, pout_dbm and gain_db) and the
model's records of `make model-map` and `make model-temperature`, and writes these files into
doc/img, each 700 px wide:

| file | plot |
|---|---|
| sparameters.png | \|S21\| (solid) and \|S11\| (dashed) against frequency, 2.40 to 2.48 GHz shaded |
| trim_frequency.png | 3-dB midpoint against frequency code for both trim sweeps, the picked codes circled |
| trim_bias.png | loss at 2.44 GHz against bias code, the held code circled, the trim's loss target as a line |
| re_zin.png | Re(Zin) of res1 and res2 against frequency, on a scale that is linear below 1 ohm and logarithmic above |
| compression.png | output power against input power, the 1-dB point circled |
| dac.png | DAC supply current and DNL against code, the mean of the runs as a line and their range as a band |
| model.png | \|S21\| of the transistors (solid) and of the model (dashed) from the model bench's s21.csv |
| code_map.png | the model's loss at 2.44 GHz over every pair of codes at tt (code_map.csv), the pairs that meet the specification outlined |
| temperature.png | the model's 3-dB midpoint and loss at the held codes against temperature (temperature.csv) |

The model bench leaves s21.csv (frequency_hz, transistors_db, model_db) in its run folder, the code
map code_map.csv (frequency_code, bias_code, midpoint_mhz, bw3db_mhz, loss_db) and the temperature
sweep temperature.csv (temperature_c, midpoint_mhz, bw3db_mhz, loss_db) in theirs.

Every corner found in the runs gets its own colour. The filter and stability plots use the runs
without mismatch, and the DAC plot uses every mismatch sample. The 1-dB point is the compression bench's own
(input_compression_point in benches/compression.py). Where
the gain never falls that far, the legend says so and no point is marked.

The script stops with the file's name when a run folder lacks a curve or a file is garbled, so a
partial run never gives a partial plot. It also takes several run folders at once, which suits
single benches run while working, for example

    signoff sim signoff/antq.toml filter --corner tt --samples 0 --out build/sim/filter/tt
    signoff sim signoff/antq.toml stability --corner tt --out build/sim/stability/tt
    signoff sim signoff/antq.toml dac --corner tt --out build/sim/dac/tt
    python3 -m benches.datasheet_plots build/sim/filter/tt build/sim/stability/tt build/sim/dac/tt \
        --compression build/compression --out build/sim/img

The curves in tests/cases/compression_made_up are made up for the tests and are not results.

`detector_law.csv` holds each detector's reading above its zero at each level of the law's runs,
one port driven at a time through 50 ohm at 27 C and 1.2 V, the same points that the trim's
detector law is fitted to. `detector_flatness.csv` holds vdet_out per squared port voltage at each
tone of the flatness runs, in dB against its value at 2.44 GHz.
