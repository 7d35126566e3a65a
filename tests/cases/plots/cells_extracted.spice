* cell headers written by hand for tests/test_datasheet_plots.py, in the order of a run's cells.spice
* ea, extracted by Magic
.subckt ea VSTORE VSS IB VREF FB EAO
.ends
* ladder, extracted by Magic
.subckt ladder VSTORE VSS VOUT FB C4 C3 C2 C1 C0
.ends
.subckt nvc BP BN VNVC VSS
.ends
.subckt adiode VNVC VSTORE VSS IB
.ends
