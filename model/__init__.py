"""Edge-by-edge model of the havring loop"""
