.. ==============================================================================
.. wordline_bus_order.rst    Read and write wordlines swapped in the macro
.. ==============================================================================

Wordline bus order
==================

The first whole-macro run at tt performed every access with the right enables, and SAE fired in every read, yet DOUT never moved after ISO was released. The row decoder lists its read wordlines before its write wordlines, while the column lists the write wordlines first, and the netlist writer passed the column's order to the decoder. Every read therefore raised a write wordline and wrote the write drivers' data into the row, and every write raised a read wordline. The column testbench, which instantiates the decoder by hand, did not show it. The writer now passes the decoder's own order, with a comment at the call.
