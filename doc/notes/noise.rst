Front-end noise notes
=====================

Failures met while building ``angus.noise``.

Noise plot short of 16 GHz
--------------------------

Symptom: the first run at tt, code 13, stopped with ``transfer.txt is not on
the noise plot's frequencies``.

Cause: with the band from 1 MHz at 20 points per decade, ngspice's noise
analysis stepped by a ratio of exactly 10^(1/20) from the bottom and ended at
15.85 GHz, one step short of 16 GHz. The AC analysis on the same line spread
its 85 points to land on 16 GHz, so no point but the first was shared, and
the noise figures would have left out the top of the band.

Fix: the band starts at 1.6 MHz, four whole decades below 16 GHz, where both
analyses step through the same 81 points. A noise plot that does not span
1.6 MHz to 16 GHz now fails. Starting at 16 kHz changed every figure at tt by
under 0.1 %, so the higher start loses nothing.
