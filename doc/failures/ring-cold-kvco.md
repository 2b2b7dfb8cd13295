# Ring's local gain spread 1.83 to 1 at ss and -40 C

At ss and -40 °C the ring met its range and overlap rows (2.40 to 5.45 GHz, 2.98 steps) but its local Kvco fell to 247 MHz/V between 25 and 31% of supply against 452 MHz/V higher up, 1.83 to 1 against the project row `kvco_window`'s 1.4 (`signoff sim signoff/pll.toml ring --corner ss --at temp=-40`, schematic). The tune devices come near threshold in the cold, where the lowest stacked pair no longer conducts enough at the bottom of the window.
Not mended yet: the lowest tune pair needs a lower threshold or a larger share at the window's bottom, checked at every corner and both temperature crossings. The case stands in `signoff/pending` (ring-cold-kvco).
