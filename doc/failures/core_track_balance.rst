Unequal sides at a wider column pitch
=====================================

Widening the column tracks of the capacitor grid from 1 um to 1.5 um pitch lowered the wiring of every array node by about 5 percent, but the two sides of each node drew apart: v1p carried 369 fF and v1n 403 fF, where both had carried 417 fF at 1 um.
Every column ran its tracks in the order vss, p side, bit nodes, n side, so each n stub crossed the whole channel, and the wider pitch lengthened the n stubs only.
The side nearest the units now swaps from column to column. At 1.5 um the sides carry 389 and 397 fF at V1, 323 and 337 fF at X2A, 494 and 519 fF at A and 431 and 467 fF at B.
