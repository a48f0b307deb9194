+ C0 Y VSS 1f
.subckt leading Y VSS
.ends leading
