# Window comparator bench stopped at latch edges

The comparator bench stopped with a time step too small at clock edges, at tt with trap integration and a 10 ps maximum step, and in the fast corner even with a 2 ps step. Two causes were found. The operating point leaves both hold latches balanced at mid-rail, so the solver fails when the first clock edge tips them over, and trap integration also stalled at random later edges in the fast corner. The bench now starts the latches in a defined state and runs gear integration with a 2 ps step, and the support_comp bench then ran through at tt, ss and ff.
