# One-fin threshold sigma measured on transistors

The offset bench (farpel/offset.py) gives every device of its rx_term and rx_cmp copies a delvtrand of 15 mV times a standard normal draw over the square root of the device's fin count. The figure `vt_sigma_1fin_mv`, which the offset_sigma row holds at exactly 15 mV, is measured in ngspice on devices taken from those copies. A draw that is scaled wrongly, or a delvtrand that the model does not apply as written, therefore moves the printed figure.

## How BSIM-CMG applies delvtrand

In the BSIM-CMG 107 source shipped with the PDK, DELVTRAND is added to the gate drive of the core model, so a positive value lowers the threshold magnitude of nmos and pmos alike. This was checked with one fin of each device type at tt_0p70v_25c, with delvtrand of +15 mV and -15 mV against a device without it, at two drain voltages and four currents. The gate voltage at constant current moved by the negative of delvtrand in every case.

| device | drain-source voltage | current | gate voltage, matched | shift at +15 mV | shift at -15 mV |
|---|---|---|---|---|---|
| nmos_lvt | 50 mV | 10 nA | 132.868 mV | -15.00000 mV | +15.00000 mV |
| nmos_lvt | 50 mV | 100 nA | 195.242 mV | -15.00000 mV | +15.00000 mV |
| nmos_lvt | 50 mV | 1 uA | 273.323 mV | -15.00000 mV | +15.00000 mV |
| nmos_lvt | 50 mV | 5 uA | 419.078 mV | -15.00000 mV | +15.00000 mV |
| nmos_lvt | 0.7 V | 10 nA | 115.737 mV | -15.00031 mV | +15.00063 mV |
| nmos_lvt | 0.7 V | 100 nA | 178.443 mV | -15.00003 mV | +15.00006 mV |
| pmos_lvt | 50 mV | 100 nA | 195.249 mV | -15.00000 mV | +15.00000 mV |
| pmos_lvt | 50 mV | 5 uA | 541.235 mV | -15.00000 mV | +14.99972 mV |
| pmos_lvt | 0.7 V | 100 nA | 170.687 mV | -15.00000 mV | +15.00000 mV |

The rows not listed (nmos at 0.7 V and 1 or 5 uA, pmos at the other currents) gave shifts of 15.00000 or 15.00001 mV in size. The largest departure from a pure shift is 0.63 uV, so delvtrand acts as a threshold shift at these biases. These figures are from the schematic, in a one-off deck of 12 single devices swept like the measurement below (0.41 CPU seconds).

## Measurement

The bench runs the measurement before its seed groups, so a broken device line stops it before the long runs. You can also run it alone:

```
PDK_ROOT=/opt/pdk .venv/bin/python -m farpel.offset --sigma --corner CORNER --dir DIR
```

The devices come from seed 1's copies of rx_term and its two rx_cmp, written by `seed_cells` exactly as the offset decks get them. Of their 160 devices, the 96 whose draw is at least 0.5 in size are measured (55 nmos and 41 pmos, 14 fin counts from 1 to 200). Smaller draws are left out, because each device's sigma is its shift divided by its draw. Each device keeps its model and parameters as written, and a matched twin is the same line without delvtrand. Devices with the same line share one twin.

Every device has its source and bulk at ground and its drain at 50 mV (-50 mV for pmos). One DC sweep takes the gate from 0 to vdd in 0.5 mV steps (the pmos gates mirrored below ground), with reltol at 1e-6. The threshold is the gate voltage at 100 nA a fin, interpolated linearly in log current, and the shift is the device's threshold less its twin's. Each device then gives a one-fin sigma of its shift in size times the square root of its fins over its draw in size.

| printed figure | meaning |
|---|---|
| vt_sigma_1fin_mv | mean one-fin sigma over the devices, rounded to 0.1 mV |
| vt_sigma_1fin_spread_mv | largest less smallest one-fin sigma |
| vt_sigma_1fin_resolution_mv | largest precision of one device, scaled like its sigma |
| vt_sigma_devices | number of devices measured |
| vt_sigma_1fin_drawn_mv | sample sigma of the draws of all 20 seeds, from the full bench only |

A device's precision is the interpolation error bound from the curvature of log current at the crossing, plus the solver's relative current tolerance, for the device and its twin. The rounding to 0.1 mV is needed because the row is exactly 15 mV, so a mean within 50 uV of it prints as 15.0. The measurement raises an error, and the bench exits non-zero, when a netlist lacks rx_term or rx_cmp, when a device line does not match its draw, when a current is missing from the raw file, when a current does not cross its target inside the sweep or is not rising there, and when ngspice reports an error.

The draws are now kept next to the shifts (`mismatched` returns the device, its fins, its draw and its shift). The shift is formed as the sigma over the root of the fins times the standard draw, which is what numpy's Generator.normal computes. All 3,200 delvtrand values of the 20 seeds, as written and as floats, were compared before and after this change and are identical, so the offset figures do not move.

## Results

The figures below are from the schematic, each from `python -m farpel.offset --sigma --corner CORNER` on this tree.

| corner | vt_sigma_1fin_mv | unrounded mean | spread | resolution | devices | CPU seconds |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 15.0 | 15.00001 mV | 0.0013 mV | 0.0025 mV | 96 | 3.1 |
| ss_0p665v_105c | 15.0 | 15.00000 mV | 0.0007 mV | 0.0026 mV | 96 | 3.5 |
| ff_0p735v_0c | 15.0 | 14.99999 mV | 0.0014 mV | 0.0024 mV | 96 | 3.7 |

At every corner each measured shift has the sign opposite to its delvtrand, and it differs from the negative of delvtrand by at most 0.14 uV. The unrounded means were read from the run's sigma.json.

The whole bench at tt (`python -m farpel.offset --corner tt_0p70v_25c`) printed the same sigma figures as the measurement alone. Its worst residual (9.019 mV) and trims (25 to 36) are the same as before the change, with no range errors and a drawn sigma of 15.22 mV. It took 698.4 CPU seconds, of which the threshold sweep took 3.9.

## A slip to the fin count

A copy of the tree with `mismatched` dividing the sigma by the fin count instead of its square root printed a vt_sigma_1fin_mv of 9.8 mV at tt (spread 13.94 mV, 96 devices, `--sigma` only), outside the row. Each fin count then gives 15 mV over its square root, from 15.0 mV at one fin to 1.06 mV at 200 fins. tests/test_offset.py holds the same slip through an ngspice stand-in, as well as known answers for the reduction and the interpolation.

## Not run

The whole bench was run at tt only. At ss and ff only the measurement itself was run, so their residuals and trims were not rerun after this change. The wire2x bench and the corner tables call `measure`, which does not run the threshold sweep. No row checks the spread or the resolution, so a slip that touches a few devices only is seen in the spread but can leave the rounded mean at 15.0.
