"""SAR error model"""
