"""BOURX measurements"""
