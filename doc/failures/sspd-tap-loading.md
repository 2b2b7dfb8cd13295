# Sampled slope lost to the hold load on the taps

In the first charge bench at tt the taps were driven by kit inverters of 4 fins, whose edges of 9 ps slowed to about 80 ps while the sampler tracked, since the 10 fF hold capacitors hang on the taps for the whole track window. The sampled slope came out at 23 mV/ps, well short of the 40 mV/ps of the loop design. The bench drivers were raised to 8 fins, which gives edges of about 18 ps at the locked phase while tracking and a slope of 42 mV/ps at tt, and a tap buffer must be sized for the same load.
