"""Layout checks run over written GDS files"""
