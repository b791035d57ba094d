"""Rowvane loop model"""
