"""Comparison benches: our cells beside the kit's, on one testbench."""
