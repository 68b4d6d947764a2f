"""Measurements of the pelsupplymod benches (post scripts and their functions)."""
