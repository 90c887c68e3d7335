"""Quvana virtual-source models and libraries."""
