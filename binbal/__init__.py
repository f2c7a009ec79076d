"""Measurement scripts and behavioural model for the binbal balun-LNA."""
