"""Tomtapline phase-domain model"""
