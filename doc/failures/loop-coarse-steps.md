# The settling run at 100 steps a ring cycle drifted from the full-density run

A settling run at 100 steps a ring cycle ran the ring 0.053% slower than the same run at 200 steps, and its phase error moved 6.3 ps away over the first three reference cycles (loop bench deck timed on its own, tt). The trapezoidal step of 2.5 ps is too long for the ring's edges, and the lead of 4.5 ns before the first reference edge already builds 2 ps of that error. The settling run keeps 200 steps a ring cycle.
