"""The blocks of the gyroscope interface, each drawn with HARLO in a folder of its own."""
