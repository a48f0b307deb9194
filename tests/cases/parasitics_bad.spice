* hand-written broken netlists for tests/test_parasitics.py, one fault per cell
.subckt three_fields Y VSS
C0 Y VSS
.ends three_fields
.subckt five_fields Y VSS
C0 Y VSS 1f 2f
.ends five_fields
.subckt bad_value Y VSS
C0 Y VSS 1.5x
.ends bad_value
.subckt negative Y VSS
C0 Y VSS -1f
.ends negative
.subckt no_ad Y A VSS
X0 Y A VSS VSS sg13_lv_nmos pd=1u as=0.1p ps=1u
.ends no_ad
.subckt no_as Y A VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u ps=1u
.ends no_as
.subckt no_pd Y A VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p as=0.1p ps=1u
.ends no_pd
.subckt no_ps Y A VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p
.ends no_ps
.subckt bad_ad Y A VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1q pd=1u as=0.1p ps=1u
.ends bad_ad
.subckt bad_ps Y A VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=u
.ends bad_ps
.subckt unknown_model Y A VSS
X0 Y A VSS VSS sg13_lv_nmosx ad=0.1p pd=1u as=0.1p ps=1u
.ends unknown_model
.subckt three_terminals Y A VSS
X0 Y A VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u
.ends three_terminals
.subckt resistor Y VSS
R0 Y VSS 10
.ends resistor
.subckt twice Y VSS
C0 Y VSS 1f
.ends twice
.subckt twice Y VSS
C0 Y VSS 1f
.ends twice
.subckt no_ends Y VSS
C0 Y VSS 1f
