"""Layout drawing backends"""
