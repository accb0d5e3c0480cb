# Input-cut bench: run time

## What failed
After the first opamp got its unit tails and the DAC its larger gate-line capacitors, `signoff sim signoff/hawcen.toml input_cut` on a scratch clone reported no figure at ss_cold and ff_hot: ngspice had not finished its 20 us transient within the bench's 20 minutes. Up to ten other simulations shared the machine at the time. A run of the same bench a little earlier, before the opamp's added devices, had taken 18 minutes.

## Fix
The bench may take 60 minutes a run (`minutes` in signoff/hawcen.toml); the deck is unchanged. In the whole run of the CI run at commit 9af5ef0 it gave its figures at both corners. A faster deck (KLU, as the whole-modulator runs use) was not tried to the end: the one attempt ran without the bench's own ngspice settings and stopped on a model check, so it shows nothing.
