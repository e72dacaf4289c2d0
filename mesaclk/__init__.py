"""Measurement, fitting and simulation helpers of the mesaclk PLL."""
