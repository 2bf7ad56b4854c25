# Wiring budget with a negative v2

[net.v1]
ff = 10.5
basis = "test value 1"

[net.v2]
ff = -3
basis = "test value 2"

[net.va]
ff = 24.5
basis = "test value 3"

[net.vi]
ff = 31.5
basis = "test value 4"

[net.n1a]
ff = 38.5
basis = "test value 5"

[net.f1]
ff = 45.5
basis = "test value 6"

[net.f2]
ff = 52.5
basis = "test value 7"

[net.xs]
ff = 59.5
basis = "test value 8"

[net.ys]
ff = 66.5
basis = "test value 9"

[net.tail]
ff = 73.5
basis = "test value 10"

[net.nbias]
ff = 80.5
basis = "test value 11"

[net.ncas]
ff = 87.5
basis = "test value 12"

[net.pbias]
ff = 94.5
basis = "test value 13"

[net.pgate]
ff = 101.5
basis = "test value 14"

[net.ngate]
ff = 108.5
basis = "test value 15"
