<!-- written by make datasheet with siret/datasheet.tcl from the CACE run RUN_2026-12-23_12-22-25 and the sign-off values build/signoff/gc2t_85c/spec/values.csv; do not edit -->

# gc2t_85c: datasheet of the 2T gain cell

The cell stores a bit on the gate of MR, its storage node SN. MW writes SN from WBL while WWL is at VWWL_ON and holds it while WWL is at VDD. A read asserts RWL, and RBL, pre-discharged to 0 V, rises through MR when the cell holds 0 and stays low when it holds 1.

| Device | Model | W (um) | L (um) |
|---|---|---|---|
| MW (write) | sg13_hv_pmos | 0.30 | 0.40 |
| MR (read) | sg13_lv_pmos | 0.30 | 0.30 |

VWWL_ON is -1.2 V, and SN holds a 1.37 um finger of a Metal2/Metal3 comb between VDD lines.

| Pin | Direction | Levels (V) | Description |
|---|---|---|---|
| WWL | input | -1.2 to 1.2 | Write wordline, active low: VWWL_ON writes, VDD holds. It must return to VDD with an edge of 1 ns from 10% to 90% or slower, the condition of the disturb figures. A faster return steps a held 1 further, and a much faster one misses the disturb row. |
| WBL | input | 0 to 1.2 | Write bitline, held still while its column is read |
| RWL | input | 0 to 1.2 | Read wordline, active high |
| RBL | output | 0 to 1.2 | Read bitline, pre-discharged to 0 V; it rises when the cell holds 0 |
| VDD | inout | 0 to 1.2 | Supply and n-well of both devices |

## Specification

CACE 2.13.0 ran cace/gc2t_85c.yaml in its run RUN_2026-12-23_12-22-25 of `make datasheet`, with the testbenches in benches/gc2t_85c/cace/ on build/extracted/gc2t_85c_bit.spice, the netlist that `signoff extract` writes (Magic's extraction of the drawn cell with its wiring capacitance). Every CACE simulation read that netlist, byte for byte. The sign-off columns are from the sign-off run whose values are in build/signoff/gc2t_85c/spec/values.csv, written 2026-12-23 12:15 UTC. Each CACE figure is compared with sign-off's at every corner, temperature, supply and mismatch sample that sign-off ran, and the largest difference is shown.

| Row | Limit | CACE worst | At | Sign-off worst | At | Largest difference | Compared | Status |
|---|---|---|---|---|---|---|---|---|
| retention | at least 10 us | 68.97 us | ff | 68.97 us | ff | 0.000% at tt | 5 | met |
| retention_mc | at least 10 us | 222.2 us | tt sample 6 | 222.2 us | tt sample 6 | 0.000% at tt sample 1 | 40 | met |
| retention_100 | at least 100 us | 68.97 us | ff | 68.97 us | ff | 0.000% at tt | 5 | stretch, missed |
| write | at most 2 ns | 0.6075 ns | ss temp=-40 | 0.6075 ns | ss temp=-40 | 0.000% at ss temp=-40 | 2 | met |
| write_mc | at most 2 ns | 0.6827 ns | ss temp=-40 sample 18 | 0.6827 ns | ss temp=-40 sample 18 | 0.000% at ss temp=-40 sample 1 | 80 | met |
| read | at most 5 ns | 0.4409 ns | ss temp=85 | 0.4409 ns | ss temp=85 | 0.000% at tt temp=-40 | 10 | met |
| read_mc | at most 5 ns | 0.398 ns | tt temp=85 sample 18 | 0.398 ns | tt temp=85 sample 18 | 0.000% at tt temp=-40 sample 1 | 80 | met |
| disturb | at most 150 mV | 59.46 mV | ff temp=85 | 59.46 mV | ff temp=85 | 0.000% at sf temp=-40 | 10 | met |
| disturb_mc | at most 150 mV | 54.7 mV | tt temp=85 sample 14 | 54.7 mV | tt temp=85 sample 14 | 0.000% at tt temp=-40 sample 40 | 80 | met |
| leakage | none | 2.227e+04 fA | ff | 2.227e+04 fA | ff | 0.000% at fs | 5 | printed |
| mr_stress | at most 1.5 V | 1.481 V | ss temp=85 vdd=1.32 | 1.481 V | ss temp=85 vdd=1.32 | 0.000% at ff temp=-40 vdd=1.32 | 10 | met |

### Rows that CACE does not run

| Row | Limit | Sign-off | From |
|---|---|---|---|
| area | at most 256 um2 | 223.9 um2 at the bounding box of gc2t_85c_array8 | bounding box of the drawn 8x8 array |
| area_25 | at most 160 um2 | 223.9 um2 at the bounding box of gc2t_85c_array8 | bounding box of the drawn 8x8 array |
| bitcell_area | at most 4 um2 | 9.056 um2 at the bounding box of gc2t_85c_bit | bounding box of the bit cell drawn alone |
| prediction | at least 0.6667 and at most 1.5 | 1.009 at sf to 1.012 at ff | sizing model against the retention bench, worked out by the bench's post script |
| pattern | at most 0 | 0 at tt | pattern test on the extracted 8x8 array, counted by the bench's post script |

## Views of the 8x8 array

| View | File | Read by |
|---|---|---|
| Layout | build/gds/gc2t_85c_array8.gds, built by `make layout` | KLayout |
| Abstract | views/gc2t_85c_array8.lef | OpenROAD, with the kit's technology LEF |
| Behavioural model | views/gc2t_85c_array8.v | Icarus Verilog, Yosys |

In the behavioural model a bit reads X once RETENTION_US has passed since its write ended. The parameter defaults to the target's 10 us, the retention that the specification guarantees. The worst retention signed off is 68.97 us at ff and 85 C, in the sign-off run written 2026-12-23 12:15 UTC.

## Plots

CACE draws every line of a plot in the default colours, blue, orange and green, in the order of the axis label.

### retention_mc over 40 mismatch samples at tt and 85 C

![retention_mc over 40 mismatch samples at tt and 85 C](gc2t_85c_datasheet/retention_mc_histogram.png)

### Write of 1 and then 0 at ss and -40 C

![Write of 1 and then 0 at ss and -40 C](gc2t_85c_datasheet/wave_write.png)

### Write, 10 ns hold and read of a stored 1 and a stored 0 at ss and -40 C

![Write, 10 ns hold and read of a stored 1 and a stored 0 at ss and -40 C](gc2t_85c_datasheet/wave_read.png)

### Storage node over a hold of 100 times the target retention at ff and 85 C

![Storage node over a hold of 100 times the target retention at ff and 85 C](gc2t_85c_datasheet/wave_hold.png)
