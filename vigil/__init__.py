"""VIGIL-COMP measurement helpers for the benches."""
