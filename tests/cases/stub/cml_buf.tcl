# family script for test copies of the tree that have none of their own
