First drawing of the chopped load
=================================

The first GDS of chop_load had 11 Via2 errors, because vias were placed off
the 5 nm grid where a wire centre fell between grid points, and LVS found the
PMOS diode net PG in two pieces, because the drain of XMP0 was not joined to
its gate. layout/chop_load.py now snaps every box to the grid and joins
XMP0's drain to PG, and DRC then found no error and LVS matched.
