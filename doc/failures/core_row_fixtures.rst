Core row judged on the schematic
================================

The first whole run of the core's configuration failed its master frequency row although every corner gave a figure, because the bench instantiated gm, cmfb, bias and comparator, which have no layout, and the row was then only met on the schematic.
The bench now terminates V1 and V3 with kit resistors of 10 kohm a side to vcm in place of terminating units, ties the load gates of V3 to those of V1, and takes the bias block and the comparator from their own files as fixtures. Only the drawn core is a cell of the bench.
