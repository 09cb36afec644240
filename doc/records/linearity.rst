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

Made by ``make records-linearity`` at commit 679530e on 2026-12-25.

====  ==========  =================  ===========  ====================  ================  ==========  ====================  =========
code  peak (MHz)  tones about (MHz)  circuit      gain at -40 dBm (dB)  1 dB point (dBm)  IIP3 (dBm)  IM3 at -40 dBm (dBc)  IM3 slope
====  ==========  =================  ===========  ====================  ================  ==========  ====================  =========
0     352.89      353                transistors  29.05                 -19.72            -6.37       -67.3                 3.21
0     352.89      353                model        29.04                 -19.37            -6.08       -67.8                 2.81
5     315.35      315.5              transistors  28.44                 -19.15            -5.17       -69.7                 3.12
5     315.35      315.5              model        28.45                 -18.80            -4.93       -70.1                 2.73
15    268.04      268                transistors  27.69                 -18.48            -4.15       -71.7                 3.04
15    268.04      268                model        27.61                 -18.02            -4.23       -71.5                 2.58
====  ==========  =================  ===========  ====================  ================  ==========  ====================  =========

The model's IIP3 lies within 0.29 dB of the transistors' at these codes (the largest gap at code 0), and its 1
dB point within 0.46 dB (code 15). The model's drain current carries the mixed and drain-side terms fitted
from a DC grid of the extracted core (gate 50 mV and drain 0.5 V either side of the bias), bounded beyond
about 0.1 V of gate and 0.6 V of drain, so its compression comes from the gate law and the cascode's limit.
The datasheet takes the 1 dB point from the transistors.

The run: ``signoff sim corners/records.toml linearity --corner tt_027C_1v80 --samples 0 --out
build/records/linearity_tt``, made by ``make records-linearity``.
