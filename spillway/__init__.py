"""spillway-guard measurement and bench support"""
