# Spectrum: the SNDR measure counted half the band

## What failed
`measure/spectrum.py` took the tone's bin and three bins each side as signal (bins 2 to 8 for a tone at bin 5 of 1024) and summed the noise from bin 3 up, so in the spectrum bench's 16-bin band only bins 9 to 16 were counted. Bins 2, 3, 7 and 8, where a slow drift of the loop's gain or offset lands, were never counted, and the unit tests used 256-bin bands, where the loss cannot show.

The window was the symmetric Hann window (`np.hanning`), which is not periodic in the record. For 1024 samples it leaks a coherent tone into the bins two away at -72 dBc and into bin 2 and 8 at -80 dBc. With the old wide signal bins that leak was hidden; with three signal bins it would read as noise, and a pure tone would measure 66.6 dB.

## Fix
The window is the periodic Hann window, under which a coherent tone fills its own bin and one each side and nothing else. Those three bins are the signal. The noise is every other bin from bin 2 (clear of DC and the drift that the window spreads into bin 1) up to the band edge, scaled by the band's bins over the bins counted (16 over 12 in the spectrum bench, 1024 over 1020 in the model bench).

The tests in `tests/test_measure.py` run at both benches' record lengths, tone bins and bands: white noise that reads within 0.5 dB of its in-band SNR (mean over seeds), tones at bins 3, 9 and 15, a factor of two in noise, a spur 60 dB down at bin 3 and at bin 7 (read at 59.54 dB, because five sixths of its power land in counted bins), a tone with nothing else that must read above 150 dB (the symmetric window fails it), and records that are empty, two-dimensional, hold a NaN, or place the tone or band where it cannot be measured.

## Figures on the new measure
The spectrum record of `signoff sim signoff/hawcen.toml spectrum --corner tt` on commit 251f817 with the new measure reads 65.69 dB from the transient and 65.12 dB with the front end's 48.8 uV of noise. Bins 0 and 1 hold a drift at -59 and -65 dBc, bins 3 and 7 are at -77 dBc, and the counted bins lie between -72 and -92 dBc. The model bench at tt without mismatch (`signoff sim signoff/hawcen.toml model --corner tt --samples 0`) reads 67.49 dB over its 2^16 samples.

A record of 1024 samples holds only 12 counted bins, so its figure spreads widely from one record to the next even when nothing changes in the circuit. The model at tt, nominal, over the spectrum bench's record (1024 samples from 2.2 us, tone at bin 5) with sixteen phases of the tone reads 66.3 to 73.6 dB (mean 70.5 dB) without impairments and 65.1 to 70.8 dB (mean 68.3 dB) with 0.001 T jitter and the front end's noise (scratch script on the model's own functions). A single spectrum run therefore cannot settle a 1 dB question, and changes of the loop were compared over several records (doc/notes/spectrum-dac-transitions.md). The spectrum bench now records 2048 samples with the tone at bin 10 and a 32-bin band, 28 counted bins, at about the CPU that 1024 samples took before the tolerance change (doc/notes/transient-tolerance.md). The tests run at that record and at the model bench's.
