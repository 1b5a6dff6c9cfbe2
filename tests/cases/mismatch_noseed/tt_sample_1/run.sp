* trip
.option reltol=1e-4
