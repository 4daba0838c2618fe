"""Characterisation of the cells with ngspice, for their Liberty and Verilog views."""
