"""Mikab bias and reference: netlist steps and waveform measurements used by the benches."""
