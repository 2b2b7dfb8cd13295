# Core run's record held too few ring periods

The loop bench reads the whole core's frequency from the last five rising crossings of its 1.2 ns record. With the ring with junction areas locked at 4 GHz, the record at tt began 0.23 ns before a crossing and held only four (6.133 to 6.883 ns), so the bench stopped before its held runs. A record of 4.8 periods is enough only when the ring's phase falls well, and it had. The record is now 1.6 ns, which holds five rising crossings of a 4 GHz ring at any phase.
