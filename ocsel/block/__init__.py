"""Block flow on Ocsel cells only: an OpenROAD-flow-scripts platform
(flow/platform/, files generated here into build/platform/), designs
(flow/designs/), sign-off of the routed block and its report.

  python -m ocsel.block.platform BUILD_DIR        generate the platform files
  python -m ocsel.block.designs ready|check NAME  which designs the library can build
  python -m ocsel.block.sampler OUT.v             one instance of every logic cell
  python -m ocsel.block.signoff DESIGN            DRC x2, LVS, STA, cell use of the routed block
  python -m ocsel.block.summary OUT.md DESIGN...   reports/block.md
"""
