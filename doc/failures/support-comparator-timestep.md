# Window comparator bench stopped at the first clock edges

The comparator bench stopped with a time step too small within the first few clock edges, at tt with a 10 ps maximum step and in the fast corner even with a 2 ps step. The operating point leaves both hold latches balanced at mid-rail, and the solver fails to follow them when the first clock edge tips them over. The bench now starts the latches in a defined state and limits the step to 2 ps, and the support_comp bench then ran through at tt, ss and ff.
