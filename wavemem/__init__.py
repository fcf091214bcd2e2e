"""Measurement and tester code of the wavemem macro."""
