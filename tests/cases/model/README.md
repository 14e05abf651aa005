# Model bench cases

Both sweeps were written by ngspice (`wrdata`) from `bench/model/crossings.sp`, composed by `bench/model_fit.py` with the model bench's header and netlist at tt, sample 1. `crossings_25mv.dat` is the bench's own sweep, and `crossings_4mv.dat` the same circuit on a 4 mV sweep from -220 to 220 mV.
