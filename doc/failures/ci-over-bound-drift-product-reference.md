# Clean-clone CI run at 88.2 minutes with the drift run at the product reference

The clean-clone CI run of the build with the drift bench at the 250 MHz reference took 88.2 minutes on an otherwise idle machine with 8 cores (benches 80.1, planted faults 7.4), against the plan's 80-minute bound and 86.6 minutes for the build before. The drift bench took 99.7 CPU minutes against 57.5, because each direction now runs 30 reference cycles after the write on transistors, where it ran ten, so that the error can turn and come back within 5 ps, and it first searches the temperature with nine ring runs. On eight cores that is about 5 minutes of the benches' wall time. The transistor runs of the loop bench took slightly less CPU a cycle than in the run before (56.4, 54.1 and 54.7 s at tt, ss and ff against 59.9, 58.6 and 64.6), and the last benches to end were the model bench's runs at tt, ss and ff, which waited behind every finder run for 79.5 minutes to spend 7.4 to 10.0 CPU minutes, so the length follows the sum of the benches' CPU, about 600 minutes.

The finder's five ratios of a corner, the largest share at 139 CPU minutes, cannot share one transistor run as the plan allows, because the locked rows call the bench once a ratio and benches share no results. Shorter drift runs would hide whether the step settles. The bound is not met in this build (`signoff/pending`, ci-time).
