First DRC run of the core layout
================================

The first core layout failed four rules of the kit's deck: M1.d and V1.c1 at 178 gate contacts, and M3.d and Pin.f_M3 at three core tracks.
The gate pads were 0.26 x 0.26 um, which is below the 0.09 um2 Metal1 area and leaves no endcap around Via1, and the tracks of nets with one connection at the core level (vcn, vcmfb3 and one more) were shorter than the Metal3 area and the pin marker.
Gate pads are now 0.26 x 0.36 um and every core track is at least 1 um long. A later grid with 13.5 um row pitch failed TM1.b between a unit's TopMetal1 tab and the plate above, at 1.585 um, and the pitch went to 14 um.
