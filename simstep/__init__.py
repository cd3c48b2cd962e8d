"""Sizing tool and cell compiler for switched step attenuators."""
