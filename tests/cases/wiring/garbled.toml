# Wiring budget cut off inside a table name

[net.v1]
ff = 10.5
basis = "test value 1"

[net.v2]
ff = 17.5
basis = "test value 2"

[net.va]
ff = 24.5
[net.f1
ff = 4
