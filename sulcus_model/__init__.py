"""Behavioural model of sulcus-modulator."""
