* run at tt, 3.3 V, 27 C
.option seed=1010003 reltol=1e-4 method=gear
.include cells.spice
