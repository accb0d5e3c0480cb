# Virtual-ground hold at ss_cold

The input-cut bench at ss_cold gave 61 mV of virtual-ground common-mode error with the hold as first sized, and 570 to 700 mV once the reference resistor was changed (see tone-gain.md). Each side must absorb the DAC's P/N skew, which is 0.8 uA a side for 5 % of seven units, and the hold could steer at most about 0.9 uA a side at the low bias current of ss_cold (IB1 is 7.3 uA there).

The hold's sinks and sources are now three times wider (1.8 uA a side at the nominal bias), still long for low noise. The input-cut bench gives 18 mV at ss_cold and 29 mV at ff_hot. The front end's .noise estimate rose from 45.2 to 47.1 uV in the band at tt.
