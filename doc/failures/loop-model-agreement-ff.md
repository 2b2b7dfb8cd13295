# Loop model ran ahead of the settling run at ff

In the clean-clone CI run the model differed from the settling run by up to 36.35% of the 30 ps step at ff, against 20%, and by 15.27% at tt and 10.24% at ss (loop bench, model and schematic). The transistor loop corrected 0.07 ps in its first cycle where the model corrected 3.1 ps, and it then closed the error about 30% more slowly. The stored runs gave three causes, two in the model's fit and one in what the model started from.

The charge curve was a periodic spline through the held runs. At ff the points nearest the step's range lay 10.7 and 52.0 ps above the pump's zero, at 1.28 and 1.38 fC, and the spline rose to 1.93 fC near 27 ps between them, where the pump is saturated. The settling run's cycles delivered 1.34 to 1.39 fC from 14 to 28 ps. At tt and ss the knee of the curve lay between points 25 and 41 ps apart.

The sampler keeps part of the edge before. The held runs' first cycles follow the presettle's edge, which lay 31 ps below the zero at ff, and read 0.37 to 0.77 fC where their third cycles read 1.26 to 1.38 fC. By least squares over the held runs, a cycle's charge holds 0.22, 0.23 and 0.20 of the edge before at ff, tt and ss. The settling run starts from the same presettle, so its first cycle delivered 0.52 fC at ff against 1.24 fC in the next, while the model took the whole charge at once.

The settling run's start from the stored state takes about 4.7 fC off the filter at ff and 3.7 fC at tt and ss within its first step (at ff `vctrl` fell 7 mV and `zero` 0.4 mV below their initial values). At the first edge `vctrl` stood 2.4 mV and `zero` 0.54 mV below the lock point at ff, and the model started at the lock point.

The charge curve now passes through a shape-preserving cubic. The model carries the fitted share of the edge before into each cycle's charge, and it starts from the settling run's `vctrl` and `zero` at the first edge and from the presettle's error. Refitted from the CI run's own held runs, the model agreed within 3.21, 4.95 and 9.09% at ff, tt and ss. Runs of the loop bench that also placed three more held runs between the zero and 36 ps above it gave 4.79% at ff and 7.28% at tt (`signoff sim`, schematic and model), so those runs, about 3 CPU minutes a corner, were not kept.
