"""Rowvane benches"""
