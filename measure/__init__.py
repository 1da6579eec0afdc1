"""Apuro measurement code shared by the benches."""
