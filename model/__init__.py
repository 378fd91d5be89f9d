"""Sampled loop model of jiafrac"""
