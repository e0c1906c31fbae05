"""Measurements of the kinrx receive front end, run after its ngspice benches."""
