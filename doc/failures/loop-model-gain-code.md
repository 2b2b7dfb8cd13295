# Model fit refused the loop bench's plant at gain code 2

With the loop bench at the gain code that `pll_ctrl` chooses (code 2), the model's plant took its charge curve at code 2 but kept gain ratios normalised to code 1, and the plant's own check refused it ("the gain ratio of the charge curve's own code must be 1"), so the bench exited without figures after its transistor run (loop bench at tt, schematic). The gain ratios are now normalised to the fitted code.
