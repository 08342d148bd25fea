* A current that grows exponentially with its own node once the input passes mid-rail, so the
* transient's time step collapses soon after 0.5 ns.
Vin in 0 PWL(0 0 1n 1.2)
Bgrow 0 x I = v(in) > 0.6 ? 1e3*exp(100*v(x)) : 0
Cx x 0 1f
