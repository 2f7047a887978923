"""Datasheet measurements"""
