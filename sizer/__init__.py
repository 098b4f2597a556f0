"""Geometric-programming sizer of the folded-cascode OTA."""
