"""Sizing tables, raw-file reading and figures for the sram16x16 macro."""
