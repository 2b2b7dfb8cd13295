# Clean-clone CI run over its 80-minute bound on a slower machine

The clean-clone CI run of the build with the seven-bit drift step took 86.6 minutes on an otherwise idle machine, against the plan's 80-minute bound and the build before's 79.7 minutes. The benches took 78.3 minutes and the planted faults 7.7. The transistor runs took 59.9, 58.6 and 64.6 CPU seconds a reference cycle at tt, ss and ff, against 54.5, 52.3 and 54.7 in the run before, and each model run took about 2 CPU minutes more.

The drift-step cell is not the cause. Two cycles of the tt transistor run from the same start took 19935 Newton iterations and 115 CPU seconds both with the seven-bit cell and with the former six-bit one (scratch runs on an idle machine). The run before's own quiet-current deck of the model bench, with the former cell, took 44.5 CPU seconds when run again alone, against 37.6 in that run beside every other bench. The machine ran slower, and the 0.3 minutes of margin left by the run before could not absorb it.

Not mended. The bound needs CPU taken out of the benches, most of it from the loop's transistor runs and the finder's fifteen runs, which together ask for about 330 of the 580 CPU minutes. The case stands in `signoff/pending` (ci-time).
