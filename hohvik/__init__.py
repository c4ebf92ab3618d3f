"""Measurement scripts of the Hohvik SRAM macro."""
