* Default chop position of the whole-circuit benches: K = 38 at N = 128, TEST = 0
vhi hi 0 {vddd}
rk8 K8 0 1k
rk7 K7 0 1k
rk6 K6 0 1k
rk5 K5 hi 1k
rk4 K4 0 1k
rk3 K3 0 1k
rk2 K2 hi 1k
rk1 K1 hi 1k
rk0 K0 0 1k
rtest TEST 0 1k
