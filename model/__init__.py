"""Measurement helpers for the wilmatch-lna ngspice benches."""
