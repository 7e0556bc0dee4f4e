.option gmin=1e-15 reltol=1e-4 method=gear
