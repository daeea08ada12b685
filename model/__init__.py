"""Behavioural model of the needlerx receive channel, fitted to block simulations at each corner."""
