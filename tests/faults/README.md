Planted faults go here, one patch each, added with the part that they test.
