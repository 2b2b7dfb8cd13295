# Binary band capacitors gave long carries

With each band capacitor at exactly its binary weight (0.5 fF a code), an off unit still leaves its capacitor in series with the switch node's wire load and diffusion, about 0.15 fF at bit 0 and 2.3 fF at bit 6. The small units therefore leave proportionally more, so at ss the step from code 0 to 1 was 0.75 of the mean step and the carries from 31 to 32 and 63 to 64 were 3.1 and 2.9 times their neighbours (ring points at mid-rail, schematic).

Each capacitor is now sized so that on less off is 0.46 fF a code, from 0.624 fF at bit 0 to 32 fF at bit 6, which brought those carries to 1.25 and 1.4 times their neighbours in the same runs, still read 0.2 ns after the change of code.
