Compression and IIP3 against code, model and transistors
========================================================

Codes 0, 5 and 15 were driven at tt_027C_1v80 on the extracted transistors and on the model characterised
beside them in the same run, each code at the transistors' gain peak with the tones on the nearest 0.5 MHz.
The input 1 dB point is the available power of one tone at which the gain from the EMF falls 1 dB under its
value at -40 dBm. It was found on a ladder from -30 to -12 dBm in 2 dB steps and then in 0.5 dB steps inside
the step that crosses. Each level is a transient of 3 us whose last 1 us is fitted after a check that the
output moved under 0.2% per us over the 1 us before. IIP3 comes from the iip3 bench's own two tones and rule
(python/syltune/twotone.py): tones 2 MHz apart at -40 dBm a tone, the lower IM3 product, and the IM3 slope to
-35 dBm.

Made by ``make records-linearity`` at commit f571832 on 2026-12-25.

====  ==========  =================  ===========  ====================  ================  ==========  ====================  =========
code  peak (MHz)  tones about (MHz)  circuit      gain at -40 dBm (dB)  1 dB point (dBm)  IIP3 (dBm)  IM3 at -40 dBm (dBc)  IM3 slope
====  ==========  =================  ===========  ====================  ================  ==========  ====================  =========
0     352.39      352.5              transistors  30.00                 -20.56            -7.11       -65.8                 3.11
0     352.39      352.5              model        30.10                 -20.58            -7.37       -65.3                 3.14
5     315.23      315                transistors  29.07                 -19.63            -5.01       -70.0                 3.15
5     315.23      315                model        29.15                 -19.67            -5.34       -69.3                 3.18
15    268.15      268                transistors  28.07                 -18.69            -1.93       -76.2                 3.17
15    268.15      268                model        27.98                 -18.55            -1.80       -76.4                 3.28
====  ==========  =================  ===========  ====================  ================  ==========  ====================  =========

The model's IIP3 lies within 0.33 dB of the transistors' at these codes (the largest gap at code 5), and its 1
dB point within 0.14 dB (code 15). The model's drain current carries the mixed and drain-side terms fitted
from a DC grid of the extracted core (gate 50 mV and drain 0.5 V either side of the bias), bounded beyond
about 0.1 V of gate and 0.6 V of drain, so its compression comes from the gate law and the cascode's limit.
The datasheet takes the 1 dB point from the transistors.

The run: ``signoff sim corners/records.toml linearity --corner tt_027C_1v80 --samples 0 --out
build/records/linearity_tt``, made by ``make records-linearity``.
