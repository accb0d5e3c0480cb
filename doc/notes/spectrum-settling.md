# Spectrum: low-frequency floor after reset

The first spectrum run recorded 1024 samples from 1 us after reset and gave 67.0 dB from the transient. Its spectrum had a flat floor near -74 dBc in the lowest bins and raised bins two either side of the tone, which looks like a slow change of gain during the record rather than quantization noise.

The DAC's gate lines are filtered at 16 kHz, and after reset the switching of the cells pulls them by a small amount that settles with the filter's time constant. The record now starts 2 us after reset; the transient gives 72.6 dB and the floor in the low bins fell to about -85 to -90 dBFS (spectrum bench, tt, whole run at commit 4ed4d7d). A record that starts later still, or a faster gate filter with its noise checked, would remove the rest of this effect.
