"""HAKRA behavioural model"""
