"""Measurement and stimulus code for the glowread SRAM read path benches."""
