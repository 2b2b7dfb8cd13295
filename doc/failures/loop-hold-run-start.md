# Split loop bench missed the settle and jitter rows

A bench that ran the settling run and a hold run started in lock side by side, 20 cycles each, gave 9.01 ps settled error at ff, where the tail of a 20-cycle run had not settled, and 6.51 ps of deterministic jitter at ss, most of it the hold run's own start 1.1 ps off lock (clean-clone CI run, schematic).
The bench went back to one whole run of 40 cycles. A hold run must start from the settled state of a settling run, not from the pump's zero found in held runs.
