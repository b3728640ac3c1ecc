"""Mulstro DQ slice: lane model, channel and measurement code."""
