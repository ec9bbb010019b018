# Lunba passive generator
