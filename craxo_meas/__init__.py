"""Cycle measurements for craxo benches."""
