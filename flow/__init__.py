"""Decimator flow"""
