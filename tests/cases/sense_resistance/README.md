# Resistance in series with SENSE

A user ties SENSE to VOUT at the load, and the wire between them carries the current of CC and of the booster capacitor, both on SENSE. Its resistance R_s makes a pole with that capacitance inside the loop. `decks.py` writes copies of the loop and step benches into `build/sense_resistance/` with R_s between the bench's VOUT and the SENSE pin (in the loop bench on the pin's side of the probe), and `sense.toml` runs them on the reduced RC netlist of the layout with the project's locked limits.

```
make all
python3 tests/cases/sense_resistance/decks.py 200
signoff sim tests/cases/sense_resistance/sense.toml loop --corner ff_hot --at vdd=1.5,1.95
signoff sim tests/cases/sense_resistance/sense.toml step --corner ff_hot --at vdd=1.5,1.95
```

## Runs of 2026-12-25

The runs used the layout of commit fc3b522, with CC on SENSE, each bench at all seven corners with VIN 1.5 and 1.95 V. The column for no resistance is the sign-off run of the same tree. Each figure is the worst over the corners.

| row | limit | 0 Ohm | 200 Ohm | 500 Ohm | 1 kOhm |
| --- | --- | --- | --- | --- | --- |
| pm_light | 45 deg | 89.7 deg | 87.9 deg | 85.4 deg | 81.2 deg |
| pm_heavy | 45 deg | 100.4 deg | 60.4 deg | 47.2 deg | 42.0 deg |
| gain_heavy | 40 dB | 75.6 dB | 75.6 dB | 75.6 dB | 75.6 dB |
| pm_no_load | 45 deg | 80.7 deg | 80.3 deg | 79.8 deg | 78.8 deg |
| pm_no_load_cload_max | 45 deg | 58.0 deg | 57.9 deg | 57.6 deg | 57.2 deg |
| pm_light_cload_max | 45 deg | 74.9 deg | 74.0 deg | 72.7 deg | 70.3 deg |
| pm_heavy_cload_max | 45 deg | 93.2 deg | 72.3 deg | 57.7 deg | 48.3 deg |
| undershoot | 200 mV | 219.1 mV, 7 of 14 points over | 218.6 mV, 7 over | 240.1 mV, 8 over | not run |
| undershoot_cload_max | 200 mV | 217.7 mV, 7 over | 210.5 mV, 4 over | 222.0 mV, 5 over | not run |
| settling_no_load | 5 us | 1.07 us | 1.07 us | 1.06 us | not run |
| overshoot | 200 mV | 478.5 mV | 479.3 mV | 480.6 mV | not run |
| overshoot_cload_max | 200 mV | 434.4 mV | 435.1 mV | 436.3 mV | not run |
| load_train | 200 mV | 746.4 mV | 748.0 mV | 748.8 mV | not run |

At 200 Ohm every point of every row that met without the resistance still meets it, and every margin keeps the plan's 55 deg target. At 500 Ohm the undershoot at tt, VIN 1.5 V rises to 202.9 mV, a point that met at 179.1 mV without the resistance, and pm_heavy falls to 47.2 deg, under the target. At 1 kOhm pm_heavy falls to 42.0 deg at ss, -40 C, VIN 1.95 V and misses its row. So 200 Ohm is the largest of the values run that keeps every row. The values between 200 and 500 Ohm were not run.
