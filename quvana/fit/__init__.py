"""Sweeps and fit"""
