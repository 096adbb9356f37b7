"""Phase-domain readout model"""
