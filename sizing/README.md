# gm/ID tables

The tables in `build/gmid/` describe sg13_hv_nmos and sg13_hv_pmos at W = 10 um, ng = 1, with the bulk tied to the source and |VDS| = 0.6 V. Each device is swept in VGS from 0 to 3.3 V (negative for the PMOS) in 5 mV steps at L = 0.5, 0.6, 1, 2, 3, 4 and 8 um and at three corners.

| Corner | Models | Temperature |
|--------|--------|-------------|
| tt | mos_tt | 27 C |
| ss | mos_ss | -20 C |
| ff | mos_ff | 85 C |

## Building the tables

Run the extraction from the repository root:

```
python3 sizing/gmid.py extract --out build/gmid
```

It needs ngspice and the PDK under `$PDK_ROOT` (default `/opt/pdk`), runs one ngspice process per device and corner, two at a time, and takes a few seconds. If ngspice is missing, fails, or writes output that cannot be read back in full, the command exits non-zero and leaves no tables behind.

## Table contents

Every device, length and corner has its own file, named like `nmos_l2_tt.csv`. A comment line at the top gives the bias conditions.

| Column | Unit | Meaning |
|--------|------|---------|
| vgs | V | gate-source voltage, signed (negative for the PMOS) |
| id_per_um | A/um | drain current magnitude divided by W |
| gm_id | 1/V | gm/ID, the derivative of ln(ID) with respect to VGS |
| ic | | inversion coefficient |
| gm_gds | | intrinsic gain |

gds is the central difference of ID between |VDS| = 0.59 V and 0.61 V. The inversion coefficient comes from the measured gm/ID through the EKV interpolation

    gm*n*UT/ID = 2 / (1 + sqrt(1 + 4*IC))

where the slope factor n = 1/(UT * max(gm/ID)) is taken from the weak-inversion peak, so IC is 0 at the peak by definition. Below the peak, gm/ID falls again as leakage takes over the drain current, and the IC column has no meaning there.

`summary.txt` lists, for each device, length and corner, the threshold voltage (VGS at |ID| = 100 nA * W/L), n, the peak gm/ID and gm/gds at gm/ID = 15 1/V.

## Looking up a bias point

To size a device for a chosen gm/ID, give the device, length and corner:

```
python3 sizing/gmid.py lookup --device nmos --l 2 --corner tt --gmid 20
```

This prints the current density, IC, VGS and gm/gds there. Add `--w` to get the drain current for that width as well. Only the branch above the gm/ID peak is searched, because below it one gm/ID value can occur twice.

To check a device that is already sized, give its current and width instead:

```
python3 sizing/gmid.py lookup --device pmos --l 4 --corner ss --id 1e-6 --w 50
```

This prints gm/ID, IC, gm and VGS for that current. Both look-ups interpolate within one table, so L must be one of the swept lengths, and a point outside the table is reported as an error rather than extrapolated. Note that the tables hold |VDS| = 0.6 V, so gm/gds of a device biased at a very different VDS must be checked in simulation.
