# Limits of a specification whose mr_stress row is held at the nominal supply
kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "retention"
figure = "retention.t_ret_us"
min = 10

[[spec]]
name = "write"
figure = "write.t_write_ns"
max = 2

[[spec]]
name = "read"
figure = "read.t_read_ns"
max = 5

[[spec]]
name = "disturb"
figure = "disturb.dv_wwl_mv"
max = 150

[[spec]]
name = "mr_stress"
figure = "stress.v_mr_gate_v"
max = 1.5
at = {temp = [-40, 85], vdd = 1.2}

[[spec]]
name = "area"
figure = "$array.area_um2"
max = 256
