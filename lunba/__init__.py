# Lunba front end
