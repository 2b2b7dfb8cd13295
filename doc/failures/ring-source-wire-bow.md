# Ring period bowed by the wire load of the band switches' sources

With every unit cell of the band array carrying its own source wire load, the period at mid-rail at tt bowed 0.60% from the straight line through codes 0 and 127, against 0.39% for the earlier array with one source a bit (nine codes in one run, schematic). The source of an on unit follows its node only while the switch conducts, so its wire load weighs more as the edges slow at the high codes. The bow was 0.39% with no wire load and 0.84% at twice `cwire`, and slvt switches brought it only to 0.54%. The array is held back from the product for this reason (see ring-unit-cells-held-back). The finder allows 0.4% for the shape of W(code), so the finder or the logic must take the bow into account, or the band array must be laid out so that a unit's source needs no wire of its own.
