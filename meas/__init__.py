"""Measurements on the vectors that the Argrim benches write."""
