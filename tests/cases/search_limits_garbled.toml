# Limits of a specification whose write limit carries its unit
kind = "analog"

[[spec]]
name = "retention"
min = 10

[[spec]]
name = "write"
max = 2ns
