"""Flows: runs of several benches that write a report folder."""
