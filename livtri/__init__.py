"""Measurement procedures of the Livtri benches."""
