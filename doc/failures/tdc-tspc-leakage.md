# Counter flops lost their state at the slow corner

The first counter was a ripple chain of seven nine-transistor TSPC toggle stages, and at ss (125 °C) and 6.3 GHz its upper stages miscounted in a scratch run of the chain alone, while tt and ff divided correctly. The dynamic nodes of a stage whose clock stays low for several ring cycles leak away within about 1 ns at 125 °C, and a held output also drops about 0.2 V when its precharge node rises at the clock's falling edge, which is the moment the snapshot reads it. The counter now uses static master-slave flops of clocked inverters on a locally buffered true and complement clock, in a synchronous state register with no ripple.
