"""Abstract views of Ocsel cells: cell LEF, technology LEF, LEF check.

python -m ocsel.views.lef CELL GDS OUT.lef        (or --merge OUT.lef a.lef ...)
python -m ocsel.views.techlef OUT.lef
python -m ocsel.views.lefcheck CELL GDS LEF
"""
