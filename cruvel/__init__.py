"""Cruvel measurement code."""
