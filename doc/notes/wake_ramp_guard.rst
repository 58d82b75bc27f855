.. ==============================================================================
.. wake_ramp_guard.rst    Isolation guard of the periphery during the wake ramp
.. ==============================================================================

Isolation guard during the wake ramp
====================================

1. Design
---------

Every gate on VDDP is undefined while VDDP ramps, so the parts that must hold during the ramp take their gate drive from the always-on domain. While ISO is high no wordline may rise above 50 mV, and the periphery clock must stay below 10 % of VDDP, so that no flop is clocked whatever VDDP does. The guard devices are listed in the following table.

=================  ===========================================  ==========================================
Device             Circuit                                      Holds
=================  ===========================================  ==========================================
xisn, xclkg        inv_1 and nand2_4 on VDD, ahead of clkinv_8  clkb low, through the clkinv_8 NMOS gate
xdclg              nand3_2 on VDD, ahead of clkinv_4            dclk low, through the clkinv_4 NMOS gate
xpdr, xpdw         NMOS 4 um, gate ISO                          RWLEN and WWLEN against their and2_4
xrstn              inv_1 on VDD                                 the RD and WR flops in reset
xrpul              a21oi_1, B1 on PERI_RST                      both replica flops in their idle state
xclamp (32)        NMOS 1 um, gate ISO                          each wordline against its driver
=================  ===========================================  ==========================================

The clock gate takes the place of the first inverter of the former clkbuf_8, so it adds no stage. While ISO is high its output sits at VDD, which turns the clkinv_8 NMOS fully on at any VDDP and leaves its PMOS without gate drive. ISO and PERI_RST change only while CLK is low, so the gate never cuts a clock pulse. The write-data registers are not reset. They can start no access, WR is held in reset, and their own clock DCLK is held low by its nand3 on VDD in the same way.

2. Sizes
--------

The sizes were worked at ff and 85 C with the ramp_sizing testbench, a DC sweep of VDDP from 0 V to 1.98 V with ISO at VDD. The enable case holds an and2_4 with both inputs high against a trial pull-down and passes the enable into a selected wordline driver. The clamp case holds the 6 um driver PMOS with its gate 0.45 V below VDDP, which covers the largest gate lag seen in the ramp (0.41 V at ss, cold). The highest levels over the sweep are listed below, from `signoff sim benches/blocks/ramp.toml ramp_sizing --corner ff`, on the schematic.

======================================  ==============  ===========
Case                                    Device          Highest, mV
======================================  ==============  ===========
and2_4 fully on against pull-down       1 um            1050
                                        2 um            300
                                        4 um            139
                                        8 um            74
Wordline behind the held enable         2 um and up     0.06
Driver PMOS, gate 0.45 V below VDDP     clamp 0.42 um   75
                                        clamp 1 um      29
Driver PMOS fully on                    clamp 1 um      1654
======================================  ==============  ===========

The pull-down is 4 um, about twice what keeps the selected driver off, and it adds about 4 fF to each enable. No practical clamp can hold a wordline against a driver that is fully on (a 1 um clamp leaves 1.65 V), so the enables must be held and the clamp only has to hold the ramp's coupling and the driver's gate lag. The clamp was widened from 0.42 um to 1 um for that.

3. Failures
-----------

In the first build the reset inverter, the RD and WR flops and the enable gates sat on VDDP with ISO and PERI_RST high. At the cold wake VDDP rises at 1.7 V/ns at ss, the flop outputs follow it before their reset takes hold, and RWLEN and WWLEN reached about 0.8 V. Only the 0.42 um clamps then held the wordlines. The clock buffer also sat wholly on VDDP. VDDP ramps just after the rising CLK edge at which HDR_N falls, so clkb rose with VDDP, and the buffer passed every CLK edge from then on with ISO high. The replica flops took those edges, WLEN rose with ISO high, and the write-data registers, which power up in any state, were kept out of the array only by the WR reset. The fix is the guard of section 1. The 0.42 um clamp also fails its own sizing case above (75 mV), which is why it was widened.

4. Results
----------

The seq_ramp testbench holds the synthesised sequencer, the header, the control, the row decoder, the bias, the sense delay and four columns with the wordline load of the other twelve. It wakes once cold from VDDP = 0 V and once warm from 0.7 V. HDR_N falls just after a rising CLK edge, so VDDP ramps while CLK is high, and EN and WE are high throughout. The figures while ISO is high are listed below, from `signoff sim benches/blocks/seq.toml seq_ramp` at ss (0 C) and ff (85 C), on the schematic. The first build was run in the same testbench from a copy of its committed netlists for comparison.

===================================  =========  =========  =========  =========  ==============
Figure                               ss, cold   ss, warm   ff, cold   ff, warm   First build,
                                                                                 ss / ff, cold
===================================  =========  =========  =========  =========  ==============
Steepest VDDP ramp, V/ns             1.70       1.23       2.86       2.39       1.72 / 2.87
Highest wordline, mV                 6.7        3.6        9.2        3.8        15.8 / 18.1
Highest RWLEN, mV                    10         7          18         10         812 / 640
Highest RD flop output, mV           653        68         489        29         657 / 515
Highest clkb, mV                     20         16         29         21         1644 / 2009
Highest clkb, % of VDDP              2.2        1.2        2.4        1.5        101 / 101
Flops clocked                        0          0          0          0          48 / 48
Cells changed                        0          0          0          0          0 / 0
CLK to clkb after release, ps        183        183        103        103        231 / 130
===================================  =========  =========  =========  =========  ==============

The RD flop output still follows the cold ramp, which the pull-downs absorb. The CLK to clkb delay is taken between 50 % points at the first edge after ISO falls, with the real clock load. The new path is 48 ps faster at ss than the first build's clkbuf_8, because the nand2_4 drives the output stage harder than the buffer's inner inverter. The input hold time is that delay plus the hold time of the kit flop.

The retention bench was run on the committed first build with only this guard, the new sequencer and the netlists that follow from them (`signoff sim signoff/wakesram.toml retention`, on the schematic). It read every word without error. The wake-up took 59.9 ns at ss and 0 C, 59.7 ns at ss and 85 C, and 58.8 ns at ff and 85 C. The sleep current at ff fell from 1.73 uA to 0.84 uA. In the first build the periphery clock kept running from the decaying VDDP in sleep, which took VDDP from 1.46 V to 0.79 V within the 0.2 us window, and VREF then fed 0.41 to 0.47 uA into the periphery. With the clock held, VDDP stays between 1.91 V and 1.75 V in the window and VREF carries 15 nA. The figure still depends on the window, because VDDP goes on decaying in a long sleep and the VREF current may return once VDDP falls below VREF.
