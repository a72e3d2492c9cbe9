"""Test structures: generated from parameters, placed and routed by the block
flow (not the cell flow), signed off like the blocks, each with its own bench.

A structure family module declares its variants with the STRUCTURE kind
(ocsel/family.py); a variant's generator returns its structural netlist
(Verilog of Ocsel cells).
"""
