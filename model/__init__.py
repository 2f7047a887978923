"""Real-number model"""
