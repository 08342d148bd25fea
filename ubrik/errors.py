"""Errors that stop a build with a named cause."""


class UbrikError(Exception):
    pass
