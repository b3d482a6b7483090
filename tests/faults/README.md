Deliberate test bugs: patches that a [[fault]] entry applies to a copy of the project.
