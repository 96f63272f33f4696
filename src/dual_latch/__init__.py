"""dual-latch divider cells for IHP SG13G2"""
