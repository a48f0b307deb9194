* Deliberate test bug: an off NMOS from VDD to VSS, to be placed before .ends
* of a copy of the extracted ovtri_tap_1, so that the tap draws leakage.
Xleak VDD VSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u
