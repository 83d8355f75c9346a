"""Schematics from Boolean functions: networks, sizing, CDL and Verilog (no layout here)."""
