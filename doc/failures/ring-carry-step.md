# Ring band carry step nearly vanished

With every band switch sized at its binary weight of 23 fins a code, the schematic ring at tt moved by only 0.11 ps from code 63 to 64, against 2.0 ps for a code elsewhere, and each carry fell short by about 0.3 ps for every bit below it. The wire load on the floating source of each switch adds the same charge to a switch of any size, so the low bits weighed more than their binary share. Each switch is now 4.2 fins short of its binary weight (19 fins at bit 0, 1485 at bit 6), which brought the carry steps to 1.65 to 1.78 ps in a carry run at tt (codes around every carry stepped in one ngspice run, vctrl at mid-rail, with taps, outbuf and sampler as loads).
