name bad_dict
kind pair
pattern
