"""Behavioural model of the dhow-column channel"""
