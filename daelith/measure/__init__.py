"""Measures of the integrator's benches"""
