"""The independent reference: SPICE decks written apart from the characteriser.

Its own jinja2 environment and templates, its own stimulus (a Liberty's
normalized_driver_waveform rows as written, or a linear ramp), its own `.meas` statements and
reading of what they return, its own extraction of a cell from the kit's netlists. It shares
with the characteriser only the kit's file locations (lowvolt.kit), the plain "run ngspice on
this text" helper with its cache (lowvolt.simulate) and atomic file writes (lowvolt.files);
tests/test_check_independent.py holds it to that by reading its imports.
"""
