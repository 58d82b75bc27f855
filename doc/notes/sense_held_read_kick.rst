.. ==============================================================================
.. sense_held_read_kick.rst    Held reads lost to input kick in the column
.. ==============================================================================

Held reads lost to input kick
=============================

The first column run at tt (column bench, schematic) read 11 of its 32 held words as 0. A shorter run with RBL, REFN and the latch outputs saved showed the cause. When SAE rises, the input pair pulls both floating inputs down by about 0.5 V, because each input gate is about as large as the bitline capacitance. RBL fell about 10 % more than REFN, so the 70 mV by which a held RBL sat above REFN (VREF was VDD - 80 mV) shrank to about 20 mV before the latch regenerated. The SAE edge is slow (0.6 ns into 16 tails), so the kick lands inside the decision. The error was in-situ. The sense_offset bench, with a fast SAE edge, had shown only -10 mV of systematic offset.

The fix has two parts. VREF was moved to VDD - 250 mV, which costs no discharge margin because the discharging RBL reaches within about 0.4 V of ground by SAE even at ss. A matched NMOS gate capacitor of about 25 fF was also added on RBL and on REFN, which cuts the common-mode kick. The same short run then read every held and discharging word correctly, with 245 to 258 mV on the held side.
