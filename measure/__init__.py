"""jujrad measurement scripts"""
