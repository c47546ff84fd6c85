Transconductor gain with a plain NMOS cascode
=============================================

With a plain NMOS cascode on vcn the unit reached only 44 to 50 dB of G r_out at tt, against 60 dB needed.
The sg13_lv NMOS gives about 75 kohm at 15 uA even at L = 2 um, and the pair and cascode share only 0.25 V between the pair source and the lowest output, so both sit near the knee.
Each cascode is now regulated by an NMOS booster on the pair source, fed from a small copy of the PMOS load, which gives 63.6 to 68.9 dB over the corners.
