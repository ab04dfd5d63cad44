# Datasheet writer case: a row that CACE does not run, with a minimum only
name = "gc2t_85c"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 85

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 85

[[bench]]
name = "write"
deck = "benches/gc2t_85c_bit_write.sp"

[[bench]]
name = "retention"
deck = "benches/gc2t_85c_bit_retention.sp"

[[bench]]
name = "pattern"
deck = "benches/gc2t_85c_array8_pattern.sp"

[[spec]]
name = "write"
figure = "write.t_write_ns"
max = 2
at = {temp = [-40, 85]}
unit = "ns"
corners = ["ss"]
reason = "the specification states the write time at the slow corner"

[[spec]]
name = "retention_mc"
figure = "retention.t_ret_us"
min = 10
unit = "us"
samples = 3
about = "Retention over 3 mismatch samples"

[[spec]]
name = "area"
figure = "$array.area_um2"
max = 256
unit = "um2"

[[spec]]
name = "prediction"
figure = "retention.pred_ratio"
min = 0.6667
