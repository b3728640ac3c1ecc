"""Mulstro lane model"""
