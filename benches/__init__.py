"""Testbench runners"""
