"""felspar-mix measurement code"""
