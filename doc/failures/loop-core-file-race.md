# Workers of the loop bench raced on the core netlist

Two of eight loop bench runs stopped with FileNotFoundError while renaming the core netlist (loop bench, CI). The worker threads of one bench wrote the same `pll_core_<hash>.spice` through a spare file named after the process only, so one thread renamed the spare away while another was still about to rename it. Every run now writes its core netlist into its own run folder through a spare file of its own, and a unit test writes the same netlist from sixteen threads at once.
