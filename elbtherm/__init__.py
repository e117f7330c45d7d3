"""Measurements of the elbtherm temperature monitor: raw files, code capture and endpoint trim."""
