"""Device characterisation tables for sizing: ngspice sweeps and their interpolation."""
