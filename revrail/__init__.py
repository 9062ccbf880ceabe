"""Measurements of the rev-rail testbenches."""
