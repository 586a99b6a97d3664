"""Measurements of the dhow column's benches"""
