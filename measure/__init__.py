"""Figures that the benches compute outside ngspice's own meas."""
