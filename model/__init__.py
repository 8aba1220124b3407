"""Trecho's behavioural model."""
