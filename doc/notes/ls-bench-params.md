# Level shifter bench thresholds

The first ls bench wrote its measure thresholds as {vddl/2} and {vdd/2} inside the .control block. Deck parameters are not visible there, so every measure failed at every corner. The bench now divides the waveforms by the saved supply nodes and measures the normalized vectors at 0.5, 0.1 and 0.9.
