# gm/ID and delay tables

These tables hold the SG13G2 low-voltage devices (`sg13_lv_nmos`, `sg13_lv_pmos`) as the kit's PSP models see them in ngspice. We size the PLL's transistors from them, and a device's reason in `spice/` cites the table and row it came from.

## Tables

| File | Contents |
|---|---|
| `gmid_tt.csv`, `gmid_ss.csv`, `gmid_ff.csv` | One VGS sweep per device and length at one corner |
| `vth.csv` | Threshold voltage per device, length and corner |
| `delay.csv` | Inverter propagation delay at fanout of four, per corner |

The corners are the ones signoff uses: tt at 27 C and 1.2 V, ss at 125 C and 1.14 V, ff at -40 C and 1.26 V.

The gm/ID sweeps use W = 10 um in four fingers, |VDS| = 0.6 V and the source tied to the bulk. |VGS| runs from 0 to 1.2 V in 25 mV steps for L = 0.13, 0.26, 0.5, 1.0 and 2.0 um. For the PMOS every voltage and current is given as a magnitude.

| Column | Meaning |
|---|---|
| `vgs` | \|VGS\| (V) |
| `id_per_um` | Channel current per um of width (A/um) |
| `gm_id` | gm/ID (1/V) |
| `gm_gds` | Intrinsic gain gm/gds |
| `ft_hz` | gm / (2 pi Cgg) (Hz) |
| `vth` | The model's own vth at the sweep's VDS (V) |

Note that PSP reports `cgg` without the gate overlaps, so `ft_hz` uses cgg + cgsol + cgdol. That sum matches the gate admittance of an AC run. The `vth` column is PSP's threshold and does not depend on VGS. It is not a constant-current threshold. At L = 0.13 um the NMOS already carries 1 uA/um at VGS = 0.40 V, below its vth of 0.45 V, so place bias points by ID/W and gm/ID rather than by VGS - vth.

In the delay table the device under test drives four copies of itself, and each of those drives four more. Its input comes from a shaping inverter with the same load, so the input edge is a real FO4 edge. `tp_rise_ps` is the delay to the output's rising edge and `tp_fall_ps` to its falling edge, both from 50 % to 50 % of the supply. The plain inverters use Wn = 1 um and Wp = 2 um at L = 0.13 and 0.26 um, and the kit's `sg13g2_inv_1` gives the standard-cell reference.

## Headline numbers

Values are interpolated between table rows on a log current scale.

| Figure | tt | ss | ff |
|---|---|---|---|
| NMOS gm/ID at 1 uA/um, L = 0.26 um (1/V) | 23.3 | 18.6 | 27.8 |
| NMOS gm/ID at 1 uA/um, L = 0.5 um (1/V) | 21.2 | 16.2 | 26.2 |
| PMOS gm/ID at 1 uA/um, L = 0.26 um (1/V) | 17.7 | 14.5 | 20.8 |
| PMOS gm/ID at 1 uA/um, L = 0.5 um (1/V) | 14.7 | 12.1 | 17.3 |
| FO4 delay, inverter at L = 0.13 um (ps) | 76.8 | 106.7 | 56.2 |
| FO4 delay, inverter at L = 0.26 um (ps) | 185.3 | 260.0 | 136.8 |
| FO4 delay, `sg13g2_inv_1` (ps) | 76.1 | 105.3 | 55.5 |

As an example, an NMOS at L = 0.5 um biased at gm/ID = 10 carries about 10 uA per um of width at tt, so a 20 uA mirror device needs W = 2 um.

## Regenerating

```sh
python3 tools/gmid/gmid_tables.py
```

It needs `ngspice` on the path and `PDK_ROOT` set, runs one ngspice process at a time in a temporary folder, and takes under a minute. `--corner tt` reruns a single corner. Note that `vth.csv` and `delay.csv` then hold that corner alone. `tests/test_gmid_tables.py` reads the committed tables without running ngspice.
