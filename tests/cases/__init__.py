"""Inputs written by the tests"""
