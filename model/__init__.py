"""Behavioural model of the misabref reference: kick recovery, noise and SAR INL."""
