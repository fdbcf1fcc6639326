"""Benches and studies: sizing, strip current, review cases, hand comparisons, the energy sweep and supply noise."""
