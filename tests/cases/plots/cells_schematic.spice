* cell headers written by hand for tests/test_datasheet_plots.py, in the order of a run's cells.spice
* bmr
.subckt bmr VSTORE VSS TRIM_EN IB_AD IB_EA IB_TC IBL
.ends
* nvc
.subckt nvc BP BN VNVC VSS
.ends
