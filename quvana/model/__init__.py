"""Device model"""
