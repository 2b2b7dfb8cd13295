# Clean-clone CI run at 111.2 minutes with unchanged circuits and benches

The clean-clone CI run of the build that changed only the documents on the comparator's clock took 111.2 minutes on an otherwise idle machine with 8 cores (benches 100.4, planted faults 10.2), against the plan's 80-minute bound and 88.2 minutes for the same circuits and benches in the run before. No helper or other simulation ran beside it.

Every bench asked for more CPU. The transistor runs of the loop bench took 69.9 to 70.7 CPU seconds a reference cycle against 54.1 to 56.4, the finder's runs 9.3 to 19.9 CPU minutes against 6.5 to 12.6, and the finder's mismatch seeds 689 to 746 CPU seconds each against about 602. Nothing in the decks changed between the two runs, so the machine ran about 25% slower.

Not mended. The bound needs CPU taken out of the benches, most of it from the loop's transistor runs and the finder's fifteen runs, and a slower machine leaves the run within 9 minutes of the 120-minute limit of a landing. The case stands in `signoff/pending` (ci-time).
