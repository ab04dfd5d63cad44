# Limits of a specification without its disturb row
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
name = "area"
figure = "$array.area_um2"
max = 256
