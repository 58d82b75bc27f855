.. ==============================================================================
.. merged_fingers_corner.rst    Merged fingers and the corner threshold shift
.. ==============================================================================

Merged fingers at the corners
=============================

To cut the sign-off CPU, the parallel fingers of the kit's logic cells were first written as one device of the total width with nf fingers (a clkinv_8 NMOS as w=3.36 nf=8 instead of eight 0.42 um devices). At tt this gave the same currents, because the models bin each finger. At the corners it did not. The kit's nfet_01v8 and pfet_01v8_hvt subcircuits multiply the corner threshold shift by factors of 1/w and 1/(w l) of the instance width, so a wide device of eight fingers takes a much smaller corner shift than eight narrow ones. At ss and 0 C with 1.62 V on gate and drain, eight 0.42/0.15 um devices drew 0.934 mA and the single w=3.36 nf=8 device 0.998 mA, 6.9 % more. The same held for the column testbench's load of 15 amplifiers, drawn as 15-finger devices of 15 times the width.

Each group of fingers is now one finger of its own width with the multiplier m, which ngspice applies to the device inside the kit subcircuit, and mult, which the kit's mismatch formula divides by. In the same check, one 0.42/0.15 um device with m=8 drew 0.934 mA, exactly eight times one device. The column testbench at tt then gave the figures of the kit's own netlists within 0.1 % (RBL difference 1797.3 against 1797.4 mV, held margin 229.8 against 229.6 mV) and a kick of 29.0 against 29.6 mV.

The merged copies are now read from the kit's layouts as sign-off extracts them, because the kit netlist gives no junction areas and no wiring. Each merged finger carries the mean junction areas and perimeters of its group, and the cell's wiring capacitors are kept. A merged clkinv_8 driving 50 fF, nor2_4 driving 20 fF and buf_2 driving 20 fF gave the delay and the supply charge of the drawn kit cell to four digits at tt and ss (68.2 ps, 150.9 ps and 163.4 ps at tt).
